# sec_wpff8_1

Soft-error-tolerant flip-flop with wide-error-pulse detection (paper Fig. 6, XOR of Fig. 7), positive edge, delay elements of 8 inverters (sec_dly8_1). D1 and D2 are the two copies of the data: Q = D1 = D2 at the rising CLK edge when they agree, Q holds when they disagree. ERROR = N5 ^ N6 of the two master C-elements: transparent (D1 ^ D2 after tau) while CLK is low, held while CLK is high. Double height (two rows, VDD in the middle).

Kit counterpart: `sg13g2_dfrbp_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `Q = IQ`
- `ERROR = IE`
- latch: state = `IE`, enable = `!CLK`, data_in = `D1^D2`
- ff: clocked_on = `CLK`, next_state = `(D1&D2)|(IQ&(D1|D2))`

![layout of sec_wpff8_1](sec_wpff8_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 239.5008 | 52.6176 |
| ratio | 4.55 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| Q | output | - | - | 6 | 3 |
| ERROR | output | - | - | 3 | - |
| D1 | input | 13.06 | - | 5 | - |
| D2 | input | 13.09 | - | 5 | - |
| CLK | input | 4.25 | 2.80 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: CLK->Q rising_edge | 830.7 | 597.1 | 501.8 | 286.3 | 92.6 | 92.6 |
| ours: D1->ERROR combinational | 1377.8 | 1396.2 | 366.5 | 242.3 | 80.5 | 80.5 |
| ours: D2->ERROR combinational | 1374.8 | 1463.8 | 351.3 | 264.2 | 91.7 | 91.7 |
| ours: CLK->ERROR falling_edge | 840.8 | 769.9 | 351.4 | 265.4 | 101.4 | 101.4 |
| kit: CLK->Q rising_edge | 355.5 | 321.6 | 165.7 | 125.3 | 57.8 | 58.6 |
| kit: RESET_B->Q clear | - | 406.7 | - | 125.1 | 0.0 | 49.4 |
| kit: CLK->Q_N rising_edge | 326.2 | 341.9 | 171.5 | 144.7 | 58.8 | 57.7 |
| kit: RESET_B->Q_N preset | 409.4 | - | 170.4 | - | 49.5 | 0.0 |

## Setup and hold (typ, both slews 0.0186 ns)

| constraint | ours (ps) | kit (ps) |
|---|---|---|
| D1 hold_rising rise | -707.5 | - |
| D1 hold_rising fall | -825.4 | - |
| D1 setup_rising rise | 727.1 | - |
| D1 setup_rising fall | 845.1 | - |
| D2 hold_rising rise | -275.1 | - |
| D2 hold_rising fall | -825.4 | - |
| D2 setup_rising rise | 727.1 | - |
| D2 setup_rising fall | 845.1 | - |

## Leakage (typ)

ours 2503.0 pW, kit 567.0 pW

