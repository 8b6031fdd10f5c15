# sec_ckgate_1 — latch-based integrated clock gate (posedge)

`GCLK = CLK & en`, where `en` is `GATE` held by a latch that is transparent while `CLK = 0`.
`GATE` may change at any time while `CLK = 1` (it reaches `GCLK` only after the next low
phase), so `GCLK` never glitches; the Liberty view is `clock_gating_integrated_cell :
"latch_posedge"` with the kit's `statetable ("CLK GATE", "int_GATE")` for `sg13g2_lgcp_1`.

16 transistors (the kit's `lgcp_1` has 20):

    CLK -A-> CLKB                                   (n 0.42 / p 0.64)
    GATE =TG(n: CLKB, p: CLK)= X                    (n 0.42 / p 0.64)
    X -I1-> XB                                      (n 0.42 / p 0.64)
    XB -keeper(n: CLK, p: CLKB, clocked inverter)-> X   (all 0.42)
    G = NAND2(CLK, X)                               (n 0.64 stack, CLK next to G; p 0.84)
    G -I2-> GCLK                                    (n 0.80 / p 1.12)

Differences from the kit's circuit: a transmission-gate input instead of a clocked
inverter, the latch node `X` itself (not a buffered copy) on the NAND, and `CLK` itself as
one latch phase (one clock inverter instead of two).  In the NAND's nMOS stack `CLK` is the
transistor next to the output (the kit puts it next to VSS): the stack's middle node is then
already discharged through the `X` transistor when `CLK` rises, which is what keeps the
clock path as fast as the kit's despite the lighter latch.

## Layout

14 sites (6.72 x 3.78 um = 25.40 um2; `lgcp_1` is 15 sites, 27.22 um2), one row:

    GATE | TG | X | keeper-clk | . | keeper-XB | VSS/VDD | I1 | XB  ||  VSS/VDD | NAND-X | ./G
         | NAND-CLK | G/VDD  ||  CLKB | A | VSS/VDD | I2 | GCLK

The TG and the keeper's clocked pair stand on both sides of `X` with swapped phases:
`CLK` is one poly from the TG's pMOS gate, bent under the `X` wall into the keeper's nMOS
gate; `CLKB` jumps over `X` in Metal2 and runs along the band to the A inverter, whose
output column is joined in Metal2 so that `G` leaves the NAND in Metal1 under it.  `CLK`
reaches the NAND in Metal2 (row 1.36) and A's gate in poly; `X` reaches the NAND's X gate
by a poly bridge from I1's gate under the `XB` wall.  Pins: `GATE` and `GCLK` are walls on
tracks 0.48 and 6.24, `CLK` a bar on track 4.32 over the NAND's CLK gate contact.

## Measured (before Liberty characterization)

Magic RC extraction, ngspice, linear input ramps of the same 20-80 % slew on both cells,
CLK rising/falling with GATE = 1; the kit cell simulated from its schematic netlist
(no parasitics, so this favours the kit), the kit Liberty for reference:

| corner | slew / load | kit schematic rise / fall (ps) | kit Liberty | ours extracted |
|---|---|---|---|---|
| typ | 0.174 ns / 39 fF | 235.2 / 211.9 | 240.6 / 214.2 | 250.2 / 211.6 |
| typ | 0.0186 ns / 1 fF | 71.9 / 60.0 | 75.1 / 61.0 | 77.1 / 65.8 |
| typ | 0.641 ns / 108 fF | 514.6 / 459.7 | 513.2 / 456.0 | 541.8 / 449.4 |
| slow | 0.174 ns / 39 fF | 347.6 / 309.4 | | 363.9 / 307.2 |

Against the kit's Liberty our extracted CLK->GCLK is +4.0 % / -1.2 % at the datasheet
point and at most +7.9 % (fall, 1 fF) in these points; the characterized Liberty
(`make`) is the number of record.
