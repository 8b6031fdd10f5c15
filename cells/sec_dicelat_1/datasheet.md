# sec_dicelat_1

DICE latch (dual interlocked storage cell), high enable: Q follows D while GATE=1, holds while GATE=0; a single upset storage node is restored by its neighbours.

Kit counterpart: `sg13g2_dlhq_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `Q = IQ`
- latch: enable = `GATE`, data_in = `D`

![layout of sec_dicelat_1](sec_dicelat_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 38.1024 | 30.8448 |
| ratio | 1.24 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| Q | output | - | - | 6 | 3 |
| D | input | 6.76 | 2.28 | 2 | 1 |
| GATE | input | 5.10 | 2.28 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: D->Q combinational | 339.4 | 450.8 | 170.9 | 145.9 | 48.6 | 48.6 |
| ours: GATE->Q rising_edge | 329.2 | 386.4 | 171.2 | 146.0 | 37.3 | 37.3 |
| kit: D->Q combinational | 341.8 | 301.5 | 165.3 | 124.1 | 14.8 | 15.6 |
| kit: GATE->Q rising_edge | 316.1 | 308.1 | 165.3 | 124.1 | 12.6 | 14.1 |

## Setup and hold (typ, both slews 0.0186 ns)

| constraint | ours (ps) | kit (ps) |
|---|---|---|
| D hold_falling rise | -101.0 | -95.4 |
| D hold_falling fall | -158.7 | -36.7 |
| D setup_falling rise | 120.2 | 102.7 |
| D setup_falling fall | 182.7 | 46.5 |

## Leakage (typ)

ours 284.2 pW, kit 368.5 pW

