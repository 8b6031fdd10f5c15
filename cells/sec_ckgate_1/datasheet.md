# sec_ckgate_1

Latch-based integrated clock gate (posedge): a latch transparent while CLK=0 holds GATE; GCLK = CLK & latched GATE.

Kit counterpart: `sg13g2_lgcp_1`. This page is a placeholder until the cell is characterized:
`make` (secells.datasheet) rewrites it from the typical Liberty. Numbers measured so far are in
README.md.

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 25.4016 | 27.2160 |
| ratio | 0.93 | 1 |

## Pins

| pin | direction | Via1 access points |
|---|---|---|
| GATE | input | 4 |
| CLK | input | 2 |
| GCLK | output | 6 |
