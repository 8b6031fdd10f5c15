# sec_tsff10_1

Time-shifted-output soft-error-tolerant flip-flop (paper Fig. 4), positive edge: Q = D at the rising CLK edge. D feeds master latch L1 directly and master latch L2 through a 10-inverter delay element (sec_dly10_1); C-elements combine the masters and the two slaves. Double height (two rows, VDD in the middle).

Kit counterpart: `sg13g2_dfrbp_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `Q = IQ`
- ff: clocked_on = `CLK`, next_state = `D`

![layout of sec_tsff10_1](sec_tsff10_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 152.4096 | 52.6176 |
| ratio | 2.90 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| Q | output | - | - | 6 | 3 |
| D | input | 11.14 | 1.55 | 5 | 2 |
| CLK | input | 4.31 | 2.80 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: CLK->Q rising_edge | 836.8 | 625.6 | 501.9 | 286.1 | 92.0 | 92.0 |
| kit: CLK->Q rising_edge | 355.5 | 321.6 | 165.7 | 125.3 | 57.8 | 58.6 |
| kit: RESET_B->Q clear | - | 406.7 | - | 125.1 | 0.0 | 49.4 |
| kit: CLK->Q_N rising_edge | 326.2 | 341.9 | 171.5 | 144.7 | 58.8 | 57.7 |
| kit: RESET_B->Q_N preset | 409.4 | - | 170.4 | - | 49.5 | 0.0 |

## Setup and hold (typ, both slews 0.0186 ns)

| constraint | ours (ps) | kit (ps) |
|---|---|---|
| D hold_rising rise | 39.3 | -56.2 |
| D hold_rising fall | 0.0 | -31.8 |
| D setup_rising rise | 1100.5 | 112.5 |
| D setup_rising fall | 1395.3 | 114.9 |

## Leakage (typ)

ours 1594.0 pW, kit 567.0 pW

