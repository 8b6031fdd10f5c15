# sec_wpffr10_1

sec_wpff10_1 (soft-error-tolerant flip-flop with wide-error-pulse detection, paper Fig. 6, XOR of Fig. 7, delay elements of 10 inverters) with an active-low asynchronous reset RESET_B, as sg13g2_dfrbp_1 names it. RESET_B = 0 clears the four masters to 0 and the two slaves to 1 whatever the clock, so every C-element follows: Q = 0 and ERROR = 0. D1 and D2 are the two copies of the data: Q = D1 = D2 at the rising CLK edge when they agree, Q holds when they disagree. ERROR = N5 ^ N6 of the two master C-elements: transparent while CLK is low, held while CLK is high. Double height (two rows, VDD in the middle).

Kit counterpart: `sg13g2_dfrbp_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `Q = IQ`
- `ERROR = IE`
- latch: state = `IE`, enable = `!CLK`, data_in = `D1^D2`, clear = `!RESET_B`
- ff: clocked_on = `CLK`, next_state = `(D1&D2)|(IQ&(D1|D2))`, clear = `!RESET_B`

![layout of sec_wpffr10_1](sec_wpffr10_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 283.0464 | 52.6176 |
| ratio | 5.38 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| Q | output | - | - | 6 | 3 |
| ERROR | output | - | - | 3 | - |
| D1 | input | 13.52 | - | 5 | - |
| D2 | input | 13.62 | - | 5 | - |
| CLK | input | 4.20 | 2.80 | 2 | 1 |
| RESET_B | input | 4.56 | 5.13 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: CLK->Q rising_edge | 923.4 | 632.2 | 500.8 | 286.0 | 106.3 | 106.3 |
| ours: RESET_B->Q clear | - | 489.4 | - | 286.2 | - | 235.6 |
| ours: D1->ERROR combinational | 1647.2 | 1690.7 | 365.7 | 243.2 | 97.4 | 97.4 |
| ours: D2->ERROR combinational | 1647.9 | 1769.4 | 353.8 | 269.8 | 110.4 | 110.4 |
| ours: RESET_B->ERROR clear | - | 801.3 | - | 269.9 | - | 101.4 |
| ours: CLK->ERROR falling_edge | 933.7 | 853.8 | 353.7 | 268.2 | 118.0 | 118.0 |
| kit: CLK->Q rising_edge | 355.5 | 321.6 | 165.7 | 125.3 | 57.8 | 58.6 |
| kit: RESET_B->Q clear | - | 406.7 | - | 125.1 | 0.0 | 49.4 |
| kit: CLK->Q_N rising_edge | 326.2 | 341.9 | 171.5 | 144.7 | 58.8 | 57.7 |
| kit: RESET_B->Q_N preset | 409.4 | - | 170.4 | - | 49.5 | 0.0 |

## Setup and hold, recovery and removal (typ, both slews 0.0186 ns)

| constraint | ours (ps) | kit (ps) |
|---|---|---|
| D1 hold_rising rise | -923.7 | - |
| D1 hold_rising fall | -1061.2 | - |
| D1 setup_rising rise | 923.7 | - |
| D1 setup_rising fall | 1061.2 | - |
| D2 hold_rising rise | -59.0 | - |
| D2 hold_rising fall | -1061.2 | - |
| D2 setup_rising rise | 923.7 | - |
| D2 setup_rising fall | 1061.2 | - |
| RESET_B recovery_rising rise | 196.5 | 119.8 |
| RESET_B removal_rising rise | 59.0 | -102.7 |

## Leakage (typ)

ours 2954.7 pW, kit 567.0 pW

