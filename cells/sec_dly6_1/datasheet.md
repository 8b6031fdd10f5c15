# sec_dly6_1

Delay element: 6 inverters in series, X = A delayed by tau (see reports/tau.md).

Kit counterpart: `sg13g2_dlygate4sd3_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `X = A`

![layout of sec_dly6_1](sec_dly6_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 23.5872 | 16.3296 |
| ratio | 1.44 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| X | output | - | - | 6 | 3 |
| A | input | 2.55 | 1.50 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: A->X combinational | 703.9 | 766.8 | 178.5 | 163.0 | 21.4 | 21.4 |
| kit: A->X combinational | 538.5 | 555.9 | 173.3 | 144.1 | 21.1 | 20.8 |

## Leakage (typ)

ours 292.4 pW, kit 399.9 pW

