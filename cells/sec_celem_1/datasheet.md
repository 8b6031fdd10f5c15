# sec_celem_1

Inverting C-element with weak keeper (paper Fig. 2): A=B=0 gives Y=1, A=B=1 gives Y=0, mixed inputs hold. Y is the keeper node, YN its complement from the keeper's inverter (as Fig. 7 uses it). The kit has no C-element: sg13g2_nand2_1 (same two-input stack) is the datasheet comparison only.

Kit counterpart: `sg13g2_nand2_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `Y = IQ`
- `YN = !IQ`
- statetable (A B : IQ): `L L : - : H`; `H H : - : L`; `L H : - : N`; `H L : - : N`

![layout of sec_celem_1](sec_celem_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 14.5152 | 7.2576 |
| ratio | 2.00 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| Y | output | - | - | 6 | 5 |
| YN | output | - | - | 6 | - |
| A | input | 3.65 | 2.89 | 2 | 1 |
| B | input | 3.45 | 2.98 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: A->Y combinational | 455.0 | 295.8 | 514.0 | 293.2 | 27.4 | 27.4 |
| ours: B->Y combinational | 473.9 | 316.2 | 516.2 | 297.3 | 28.3 | 28.3 |
| ours: A->YN combinational | 357.7 | 380.2 | 284.4 | 177.0 | 23.8 | 23.8 |
| ours: B->YN combinational | 372.6 | 401.2 | 284.7 | 177.2 | 24.7 | 24.7 |
| kit: A->Y combinational | 213.4 | 270.2 | 184.4 | 239.6 | 1.9 | 2.5 |
| kit: B->Y combinational | 217.5 | 264.0 | 187.8 | 234.1 | 1.9 | 4.1 |

## Leakage (typ)

ours 203.8 pW, kit 81.2 pW

