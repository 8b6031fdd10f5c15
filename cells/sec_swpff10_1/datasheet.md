# sec_swpff10_1

sec_wpff10_1 (soft-error-tolerant flip-flop with wide-error-pulse detection, paper Fig. 6, XOR of Fig. 7, delay elements of 10 inverters) with a scan mux per data copy, pins named as sg13g2_sdfbbp_1 names them: SCE = 1 feeds SCD to both copies (Q = SCD at the rising CLK edge, ERROR = 0), SCE = 0 gives sec_wpff10_1: D1 and D2 are the two copies of the data, Q = D1 = D2 at the rising CLK edge when they agree, Q holds when they disagree; ERROR = N5 ^ N6 of the two master C-elements, transparent while CLK is low, held while CLK is high. Double height (two rows, VDD in the middle).

Kit counterpart: `sg13g2_dfrbp_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `Q = IQ`
- `ERROR = IE`
- latch: state = `IE`, enable = `!CLK`, data_in = `!SCE&(D1^D2)`
- ff: clocked_on = `CLK`, next_state = `(SCE&SCD)|(!SCE&((D1&D2)|(IQ&(D1|D2))))`

![layout of sec_swpff10_1](sec_swpff10_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 275.7888 | 52.6176 |
| ratio | 5.24 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| Q | output | - | - | 6 | 3 |
| ERROR | output | - | - | 3 | - |
| D1 | input | 12.69 | - | 6 | - |
| D2 | input | 13.80 | - | 6 | - |
| SCD | input | 24.60 | - | 5 | - |
| SCE | input | 4.46 | - | 2 | - |
| CLK | input | 4.17 | 2.80 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: CLK->Q rising_edge | 869.8 | 618.8 | 500.8 | 285.9 | 103.7 | 103.7 |
| ours: D1->ERROR combinational | 1715.6 | 1756.4 | 365.7 | 243.3 | 88.8 | 88.8 |
| ours: D2->ERROR combinational | 1725.9 | 1838.6 | 353.3 | 269.6 | 105.6 | 105.6 |
| ours: CLK->ERROR falling_edge | 907.1 | 841.4 | 353.1 | 267.6 | 116.1 | 116.1 |
| ours: SCE->ERROR combinational | 1864.6 | 1990.9 | 353.2 | 269.6 | 127.0 | 127.0 |
| kit: CLK->Q rising_edge | 355.5 | 321.6 | 165.7 | 125.3 | 57.8 | 58.6 |
| kit: RESET_B->Q clear | - | 406.7 | - | 125.1 | 0.0 | 49.4 |
| kit: CLK->Q_N rising_edge | 326.2 | 341.9 | 171.5 | 144.7 | 58.8 | 57.7 |
| kit: RESET_B->Q_N preset | 409.4 | - | 170.4 | - | 49.5 | 0.0 |

## Setup and hold (typ, both slews 0.0186 ns)

| constraint | ours (ps) | kit (ps) |
|---|---|---|
| D1 hold_rising rise | -1002.3 | - |
| D1 hold_rising fall | -1120.2 | - |
| D1 setup_rising rise | 1002.3 | - |
| D1 setup_rising fall | 1139.8 | - |
| D2 hold_rising rise | -353.7 | - |
| D2 hold_rising fall | -1139.8 | - |
| D2 setup_rising rise | 1021.9 | - |
| D2 setup_rising fall | 1159.5 | - |
| SCD hold_rising rise | -196.5 | - |
| SCD hold_rising fall | -1139.8 | - |
| SCD setup_rising rise | 1238.1 | - |
| SCD setup_rising fall | 1552.5 | - |
| SCE hold_rising rise | -1277.4 | - |
| SCE hold_rising fall | -1238.1 | - |
| SCE setup_rising rise | 1375.7 | - |
| SCE setup_rising fall | 1670.5 | - |

## Leakage (typ)

ours 2855.0 pW, kit 567.0 pW

