# sec_dualff_1

Soft-error-tolerant flip-flop using duplication (paper Fig. 1), positive edge. D1 and D2 are the two copies of the data (from duplicated logic): Q = D1 = D2 at the rising CLK edge when they agree, Q holds when they disagree. Masters L1 (D1) and L2 (D2), C-element C1, slaves S1 and S2, C-element C2: sec_tsff6_1 without its delay element. Single height.

Kit counterpart: `sg13g2_dfrbp_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `Q = IQ`
- ff: clocked_on = `CLK`, next_state = `(D1&D2)|(IQ&(D1|D2))`

![layout of sec_dualff_1](sec_dualff_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 110.6784 | 52.6176 |
| ratio | 2.10 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| Q | output | - | - | 6 | 3 |
| D1 | input | 7.65 | - | 6 | - |
| D2 | input | 8.18 | - | 6 | - |
| CLK | input | 4.33 | 2.80 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: CLK->Q rising_edge | 862.3 | 600.0 | 503.3 | 286.5 | 95.4 | 95.4 |
| kit: CLK->Q rising_edge | 355.5 | 321.6 | 165.7 | 125.3 | 57.8 | 58.6 |
| kit: RESET_B->Q clear | - | 406.7 | - | 125.1 | 0.0 | 49.4 |
| kit: CLK->Q_N rising_edge | 326.2 | 341.9 | 171.5 | 144.7 | 58.8 | 57.7 |
| kit: RESET_B->Q_N preset | 409.4 | - | 170.4 | - | 49.5 | 0.0 |

## Setup and hold (typ, both slews 0.0186 ns)

| constraint | ours (ps) | kit (ps) |
|---|---|---|
| D1 hold_rising rise | -7.9 | - |
| D1 hold_rising fall | 0.0 | - |
| D1 setup_rising rise | 119.0 | - |
| D1 setup_rising fall | 309.4 | - |
| D2 hold_rising rise | -103.1 | - |
| D2 hold_rising fall | 0.0 | - |
| D2 setup_rising rise | 150.7 | - |
| D2 setup_rising fall | 333.2 | - |

## Leakage (typ)

ours 1061.6 pW, kit 567.0 pW

