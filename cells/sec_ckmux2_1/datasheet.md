# sec_ckmux2_1

Glitch-free clock multiplexer: X follows A0 while S=0 and A1 while S=1; S is asynchronous to both clocks.

Kit counterpart: `sg13g2_mux2_1`. This page is a placeholder until the cell is characterized:
`make` (secells.views.datasheet) rewrites it once the cell has a Liberty view (see cell.toml [views]) from the typical Liberty. Numbers measured so far are in
README.md.

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 83.4624 | 18.1440 |
| ratio | 4.60 | 1 |

## Pins

| pin | direction | Via1 access points |
|---|---|---|
| A0 | input | 2 |
| A1 | input | 2 |
| S | input | 2 |
| X | output | 3 |
