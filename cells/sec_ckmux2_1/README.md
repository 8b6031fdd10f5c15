# sec_ckmux2_1 — glitch-free clock multiplexer

`X` follows `A0` while `S = 0` and `A1` while `S = 1`; `S` may change at any time,
asynchronously to both clocks, and `X` never shows a pulse shorter than the clocks' own.

    en0 <= !S & !en1   on the falling edge of A0
    en1 <=  S & !en0   on the falling edge of A1
    X    = (A0 & en0) | (A1 & en1)  =  NAND(NAND(A0, en0), NAND(A1, en1))

Each enable changes only just after its own clock falls, so `A0 & en0` and `A1 & en1` never
cut a pulse; the cross-coupling (each domain's next enable is gated by the other's enable)
makes the switch break-before-make: the old clock's enable drops at that clock's falling
edge, and only then can the new clock's enable rise, at the new clock's falling edge.  A
switch takes one to two cycles of each clock; meanwhile `X` stays low.

## One flip-flop per domain

Each domain has one flip-flop on its clock's falling edge (master latch transparent while
the clock is high, slave while it is low), not a latch and not two flip-flops:

- **Not a single latch** (transparent while the clock is low): its enable would follow
  `S` through the whole low phase, so an `S` change just before the rising edge could leave
  the enable mid-swing as the AND opens: a runt pulse.  The flip-flop samples at the falling
  edge, so a marginal (metastable) capture has the whole low phase to resolve while the
  AND is held shut by the low clock.
- **Not two flip-flops** (a synchronizer per domain): it would add 36 transistors (about
  17 sites) for a mean time between failures that a clock-select line, which changes
  rarely, does not need at these clock rates.  If `S` toggles often or the low phase is very
  short, synchronize `S` in front of the cell.

## No reset: when it starts sane

There is no reset pin.  At power-up the four latches hold arbitrary values, so both enables
may be 1 and `X` may carry pulses of both clocks.  Once each clock has completed one cycle
(a high phase, then a falling edge) the enables obey the rules above (after `A0` falls,
`en0 = !S & !en1`; after `A1` falls, `en1 = S & !en0`: at most one can be 1) and from then
on `X` is glitch-free; the selected clock appears at `X` after at most one more of its
falling edges.  The functional vectors start this way (both clocks high, then a falling edge
of each) and the Verilog model leaves `en0`/`en1` at `x` until then.

**Limitation:** a clock that is stopped from power-up never updates its enable.  If that
enable powered up at 1, the mux stays on the stopped clock and `X` is stuck (at the stopped
clock's level) whatever `S` says.  A design that must switch away from a clock which may not
be running at power-up needs a reset on the enables (not provided here).

## Circuit (56 transistors)

Per domain: a clock inverter (`c0 = !A0`), the master and slave latches of
`sec_ckgate_1`'s kind (transmission gate, inverter, clocked-inverter keeper; all 0.42 um
except inverter pMOS 0.64), and the input gate: `d0 = NOR(S, s1)` in domain 0 (stores
`en0` on the slave's inverter output `s0b`, `s0 = !en0`), `d1b = NAND(S, s0)` in domain 1
(the master is fed `!d1`, so the slave's node itself is `s1 = en1`).  Output:
`y0 = NAND(A0, s0b)`, `y1 = NAND(A1, s1)` (n 0.80 stack / p 0.74) and
`X = NAND(y0, y1)` (n 0.90 stack / p 1.12).

## Layout

47 sites (22.08 x 3.78 um = 85.28 um2; `sg13g2_mux2_1` is 18.14 um2), one row of seven
column groups:

    NANDout | NANDa(A0, s0b) | !A0 | slave0 master0 (mirrored) NOR0 | S pin |
    NAND1 master1 slave1 | !A1 | NANDb(A1, s1)

Each latch is drawn as in `sec_ckgate_1` (TG | node | keeper clock pair | . | keeper data
pair | VSS/VDD | inverter | output; one clock phase bent in poly under the node, the other
jumping over it in Metal2); master and slave share the master's output column.  The clock
phases run in Metal2 on y = 1.36 and 2.18 and swap rows inside each slave.  Long nets run
in Metal2 over the rails: `y1` at y = 0.22, `s0b`, `s0`, `s1` at y = 3.56; `s1` reaches NOR0
on y = 0.64.  `S` is one poly bridge between NOR0's and NAND1's S gates with the pin bar
between the two groups; `A0`/`A1` reach the output NANDs by poly bridges from the clock
inverters.  Pins: `X` wall on track 1.44, bars `A0` 3.84, `S` 12.00, `A1` 20.16.

## Measured (Magic RC extraction, ngspice)

- Functional vectors (`cell.toml`) agree with the Verilog model at typ and slow.
- The glitch proof (`secells/check/glitch.py`, `reports/glitch.md`) sweeps `S` over the phases of
  both clocks on the extracted cell at typ and slow, with `sg13g2_mux2_1` as its negative control.
- Clock to `X` (linear ramp, slew 0.174 ns, 39 fF): `A0 -> X` rise / fall 252.4 / 297.2 ps
  (typ), 375.8 / 440.0 ps (slow); `A1 -> X` 278.4 / 317.8 ps (typ), 414.1 / 471.5 ps (slow)
  (`y1` crosses the whole cell).  `sg13g2_mux2_1`'s schematic under the same bench:
  245.7 / 259.7 ps (typ), 356.9 / 383.5 ps (slow).

## Liberty

`[liberty]` gives the steady-state function `X = (A0&!S)|(A1&S)` with `kind = "comb"`, as
clock-mux cells are usually modelled for STA (arcs A0 -> X and A1 -> X).  `S -> X` is not a
combinational arc: `S` acts only through the clocks' falling edges, so a characterizer that
toggles `S` with the clocks still will see no output change.
