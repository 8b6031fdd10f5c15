# sec_wpff10_1

Soft-error-tolerant flip-flop with wide-error-pulse detection (paper Fig. 6, XOR of Fig. 7), positive edge, delay elements of 10 inverters (sec_dly10_1). D1 and D2 are the two copies of the data: Q = D1 = D2 at the rising CLK edge when they agree, Q holds when they disagree. ERROR = N5 ^ N6 of the two master C-elements: transparent (D1 ^ D2 after tau) while CLK is low, held while CLK is high. Double height (two rows, VDD in the middle).

Kit counterpart: `sg13g2_dfrbp_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `Q = IQ`
- `ERROR = IE`
- latch: state = `IE`, enable = `!CLK`, data_in = `D1^D2`
- ff: clocked_on = `CLK`, next_state = `(D1&D2)|(IQ&(D1|D2))`

![layout of sec_wpff10_1](sec_wpff10_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 254.0160 | 52.6176 |
| ratio | 4.83 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| Q | output | - | - | 6 | 3 |
| ERROR | output | - | - | 3 | - |
| D1 | input | 13.27 | - | 5 | - |
| D2 | input | 13.29 | - | 5 | - |
| CLK | input | 4.25 | 2.80 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: CLK->Q rising_edge | 830.7 | 597.1 | 501.9 | 286.3 | 92.6 | 92.6 |
| ours: D1->ERROR combinational | 1602.2 | 1620.5 | 366.5 | 242.0 | 87.8 | 87.8 |
| ours: D2->ERROR combinational | 1599.1 | 1689.9 | 351.3 | 264.1 | 99.0 | 99.0 |
| ours: CLK->ERROR falling_edge | 840.8 | 769.9 | 351.5 | 265.4 | 101.4 | 101.4 |
| kit: CLK->Q rising_edge | 355.5 | 321.6 | 165.7 | 125.3 | 57.8 | 58.6 |
| kit: RESET_B->Q clear | - | 406.7 | - | 125.1 | 0.0 | 49.4 |
| kit: CLK->Q_N rising_edge | 326.2 | 341.9 | 171.5 | 144.7 | 58.8 | 57.7 |
| kit: RESET_B->Q_N preset | 409.4 | - | 170.4 | - | 49.5 | 0.0 |

## Setup and hold (typ, both slews 0.0186 ns)

| constraint | ours (ps) | kit (ps) |
|---|---|---|
| D1 hold_rising rise | -943.3 | - |
| D1 hold_rising fall | -1041.6 | - |
| D1 setup_rising rise | 943.3 | - |
| D1 setup_rising fall | 1061.2 | - |
| D2 hold_rising rise | -275.1 | - |
| D2 hold_rising fall | -1041.6 | - |
| D2 setup_rising rise | 943.3 | - |
| D2 setup_rising fall | 1061.2 | - |

## Leakage (typ)

ours 2722.1 pW, kit 567.0 pW

