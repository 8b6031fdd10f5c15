# sec_ckgate_1

Latch-based integrated clock gate (posedge): a latch transparent while CLK=0 holds GATE; GCLK = CLK & latched GATE, so GCLK never glitches while GATE changes during CLK=1.

Kit counterpart: `sg13g2_lgcp_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `GCLK = CLK * int_GATE`
- statetable (CLK GATE : int_GATE): `L L : - : L`; `L H : - : H`; `H - : - : N`

![layout of sec_ckgate_1](sec_ckgate_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 25.4016 | 27.2160 |
| ratio | 0.93 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| GCLK | output | - | - | 6 | 6 |
| GATE | input | 9.28 | 2.30 | 4 | 1 |
| CLK | input | 10.67 | 4.94 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: CLK->GCLK combinational | 257.5 | 216.9 | 173.4 | 121.6 | 11.9 | 11.9 |
| kit: CLK->GCLK None | 240.6 | 214.2 | 167.7 | 127.1 | 8.7 | 5.5 |

## Setup and hold (typ, both slews 0.0186 ns)

| constraint | ours (ps) | kit (ps) |
|---|---|---|
| GATE hold_rising rise | -48.1 | -36.8 |
| GATE hold_rising fall | 4.8 | -19.7 |
| GATE setup_rising rise | 96.2 | 74.5 |
| GATE setup_rising fall | 28.9 | 54.9 |

## Leakage (typ)

ours 218.6 pW, kit 389.7 pW

