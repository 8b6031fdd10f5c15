# sec_tglat_1

Transmission-gate D latch, high enable: Q follows D while GATE=1, holds while GATE=0.

Kit counterpart: `sg13g2_dlhq_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `Q = IQ`
- latch: enable = `GATE`, data_in = `D`

![layout of sec_tglat_1](sec_tglat_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 27.2160 | 30.8448 |
| ratio | 0.88 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| Q | output | - | - | 6 | 3 |
| D | input | 7.96 | 2.28 | 2 | 1 |
| GATE | input | 3.12 | 2.28 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: D->Q combinational | 322.5 | 284.9 | 207.9 | 145.4 | 9.6 | 9.6 |
| ours: GATE->Q rising_edge | 381.6 | 370.6 | 207.6 | 144.8 | 16.5 | 16.5 |
| kit: D->Q combinational | 341.8 | 301.5 | 165.3 | 124.1 | 14.8 | 15.6 |
| kit: GATE->Q rising_edge | 316.1 | 308.1 | 165.3 | 124.1 | 12.6 | 14.1 |

## Setup and hold (typ, both slews 0.0186 ns)

| constraint | ours (ps) | kit (ps) |
|---|---|---|
| D hold_falling rise | -14.4 | -95.4 |
| D hold_falling fall | 33.7 | -36.7 |
| D setup_falling rise | 24.0 | 102.7 |
| D setup_falling fall | -9.6 | 46.5 |

## Leakage (typ)

ours 192.8 pW, kit 368.5 pW

