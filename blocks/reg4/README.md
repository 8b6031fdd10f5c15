# reg4: a four-bit register of capstone flip-flops, clock-muxed and clock-gated, through ORFS

    python3 -m secells.flow.reg4          # make dist, ORFS, DRC, LVS, STA, access points, simulation
                                          #   -> build/reg4/, reports/reg4.md, reports/reg4.png
    python3 -m pytest tests/test_reg4.py  # the same as checks (what `make test` runs)

Users take this library through OpenROAD-flow-scripts, so this block does too, as a user's design
would: an ORFS design folder on the `ihp-sg13g2` platform that reads our views from `make dist`
(`build/dist/secells`, `secells/flow/dist.py`) unchanged, through `ADDITIONAL_LEFS`,
`ADDITIONAL_GDS` and `ADDITIONAL_{TYP,SLOW,FAST}_LIBS`; nothing under `$FLOW_HOME` is edited.
By hand: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/blocks/reg4/config.mk
WORK_HOME=$PWD/build/reg4/orfs NUM_CORES=2` (after `make dist`; `SECELLS_DIST=dir` takes another dist).

| file | what |
|---|---|
| `config.mk` | the ORFS design: our views from the dist, `DONT_USE_CELLS += sec_*`, `SYNTH_KEEP_MODULES = reg4_next`, its own `MAKE_TRACKS` and `PDN_TCL`, die and core, the two hooks below |
| `reg4.v` | the register (Verilog) |
| `constraint.sdc` | two clocks, logically exclusive; I/O delays at 20 % of each period |
| `make_tracks.tcl` | routing tracks on the tech LEF's grid: Metal2/4 vertical 0.48, Metal1/3/5 horizontal 0.42, TopMetal1 3.28 (the platform's script has Metal2 on 0.42) |
| `pdn.tcl` | ring-less power grid for a die under the platform `pdn.tcl`'s ~100 um: Metal1 followpins, Metal4/Metal5 straps |
| `../common/place_double_height.tcl` | `PRE_DETAIL_PLACE_TCL`: the two-row flip-flops onto N row pairs (see `blocks/allcells/README.md`) |
| `../common/pdn_clear.tcl` | `PRE_DETAIL_ROUTE_TCL`: PDN via stacks off our cells' own Metal2/Metal3 on the rails |
| `picture.tcl` | the routed block as a PNG (OpenROAD GUI, offscreen) |
| `tb_reg4.v` | the gate-level testbench (Icarus) |

## The design

    clk0 --A0\                         en --GATE\
              sec_ckmux2_1 --X-- CLK--sec_ckgate_1 --GCLK--+--> CLK of u_ff0..u_ff3 (sec_wpff10_1)
    clk1 --A1/     S = clk_sel                             |
    q[3:0] --> copy1: reg4_next (q+1, 0 while rst) --> D1 of each flip-flop
    q[3:0] --> copy2: reg4_next (the same, a second instance) --> D2 of each flip-flop
    ERROR of the four flip-flops --OR--> error

* **Counting.** `rst` is a synchronous clear folded into the next-state function; otherwise the
  register counts `q + 1` on every edge of the gated clock.
* **The clock.** `clk_sel` chooses clk0 (10 ns) or clk1 (16 ns) in the glitch-free `sec_ckmux2_1`
  (asynchronous to both; the switch takes one to two cycles of each clock, the mux's output stays
  low meanwhile); `en` gates the result in `sec_ckgate_1` (latch-based, so `en` may change while the
  clock is high). `sec_ckmux2_1` has no reset: its enables settle after one falling edge of each
  clock (both clocks must run at start-up; see its README).
* **The two copies.** `reg4_next` is one module instantiated twice (`copy1` feeds D1, `copy2` feeds
  D2). It is kept as its own hierarchy in synthesis (`(* keep_hierarchy *)` and
  `SYNTH_KEEP_MODULES`), so Yosys cannot share logic between the copies; OpenROAD flattens the
  netlist by name and never merges logic. The report shows they survive: 9 cells in each copy in
  the routed netlist, every D1 driven by copy1 and every D2 by copy2 (followed back through
  buffers), and no logic gate in the fan-in of both a D1 and a D2. The only shared nets are the
  register's outputs and `rst` (and the buffers on them), as the paper's scheme has it: the copies
  duplicate the combinational logic between the flip-flops.
* **Kit cells for the rest.** Our cells are instantiated by name with `(* keep *)` and are
  `DONT_USE` for Yosys/ABC and the resizer (`sec_*`), so nothing else maps onto them.
* **ERROR.** A flip-flop's ERROR is a latch output: transparent (D1 ^ D2) while its clock is low,
  held while it is high, so after an edge at which the copies disagreed it is high for the whole
  high phase; the OR passes it to `error`. The Liberty view models ERROR as a latch of its own
  (enable !CLK, data D1 ^ D2: arcs D1/D2 -> ERROR and CLK -> ERROR), and the SDC reads `error`
  at the falling edge.

## Why sec_wpff10_1 (the longest delay element)

The pulse experiment (`reports/pulse.md`) measured the widest pulse on one data copy that each
wide-pulse flip-flop corrects at every position: W = 1.10 tau, that is 607 / 854 / 1101 ps (typ) and
986 / 1389 / 1791 ps (slow) for PFF6 / PFF8 / PFF10; wider pulses are detected (ERROR), none is
silent. The price of a longer delay element is time, not function: the data must settle earlier
before the edge and ERROR follows the copies later. From the cells' Liberty (typ, datasheet point
0.174 ns / 0.039 pF; setup at the fastest slews, `reports/capstone.md`): setup 0.61 / 0.85 / 1.06 ns,
D -> ERROR 1.24 / 1.46 / 1.69 ns, CLK -> Q 0.83 ns for all three (slow: setup 1.00 / 1.38 / 1.73 ns,
D -> ERROR 1.93 / 2.30 / 2.67 ns, CLK -> Q 1.23 ns). This block's budget:

* setup: CLK -> Q + next-state logic (a few kit gates, about 0.3 ns) + setup = about 2.2 ns with
  PFF10 at typ (about 3.3 ns at slow) against 10 ns (clk0);
* ERROR is read at the end of the high phase (the SDC's output delay on `error` is on the falling
  edge): while the clock is high every ERROR holds the verdict of the rising edge, so the OR and the
  output buffer have the high phase, less the 20 % output delay.

STA of the routed block confirms both with margin (`reports/reg4.md`: worst setup slack 1.9 ns typ,
1.3 ns slow, on clk0), so the widest protection wins: PFF10, at 70 sites against 62 for PFF6 (+13 %
flip-flop area, 254 against 225 um2).

## Flow decisions

* **Tracks**: the design's own `MAKE_TRACKS` on the tech LEF's grid (see the shared notes).
* **Die**: 70.08 x 68.04 um, core 60.48 x 60.48 um (126 sites x 16 rows), set by `DIE_AREA` and
  `CORE_AREA`; `PLACE_DENSITY` 0.55. Small: the whole flow is about 2.5 min on 2 cores.
* **Power grid**: the platform's `pdn.tcl` wants a core of at least ~100 um (TopMetal ring,
  75.6 um straps); ours is ring-less (Metal1 followpins, Metal4 straps every 15.36 um, Metal5
  every 7.56 um, pins on Metal5), as in `blocks/allcells`.
* **Double-height flip-flops**: OpenROAD's detailed placement ignores rails for two-row cells;
  `place_double_height.tcl` places them on N row pairs and fixes them. Seen without it: all four
  flip-flops on FS rows, their middle VDD rail on a VSS followpin (PSM's connectivity check
  failed in ORFS's final report).
* **PDN via stacks**: made at floorplan time, they land on our cells' own Metal2/Metal3 over the
  rails. Seen without `pdn_clear.tcl`: 12 DRC errors (M2.a, M2.b, V1.b, V2.a, V2.b) next to the
  flip-flops and an LVS mismatch (three unlabelled pins on `sec_ckmux2_1`: its Metal2 nets over
  the rails shorted to the supply). No metal fill (`USE_FILL = 0`): DRC runs with `--no_density`.
* **Sign-off outside ORFS** (ORFS's own `make lvs` fails here): `write_cdl -include_fillers` of the
  final ODB with the kit's CDL and ours from the dist as masters, followed by those subcircuits;
  the kit's `run_lvs.py --run_mode=deep` and `run_drc.py --no_density` on ORFS's `6_final.gds`;
  OpenSTA with the kit's Liberty (`$PDK_ROOT`) and ours (the dist), `6_final.v`, the block's own
  SDC and ORFS's `6_final.spef` (one OpenRCX extraction, used at typ and slow).
* **Every cell timed.** Our cells all have a Liberty view at typ and slow, so OpenSTA links every
  instance, both clocks propagate through `sec_ckmux2_1` (A0 -> X, A1 -> X; `S` is asynchronous, a
  false path) and `sec_ckgate_1` to the flip-flops, and the clock gate's enable is checked at both.
  `secells.flow.reg4` still hands a cell without a Liberty (cell.toml `[views] liberty = false`) to
  ORFS as a black box declared from its pins, and then defines both clocks again at the gate's input
  (`reg4.MUX_CLOCKS`); `tests/test_reg4.py` accepts exactly the cells the library declares without
  one and demands the flip-flop paths and the clock path through the mux and the gate otherwise.

## Gate-level simulation

`tb_reg4.v` drives the routed netlist (`6_final.v`) in Icarus with our models (the dist's
`verilog/secells.v`) and the kit's `sg13g2_stdcell.v`, zero delay (the kit's specify delays are
0.0; ours are not applied without `-gspecify`). It checks: the clear; 12 counts on clk0; the
switch to clk1 mid-run (at most 3 counts during it) and 10 exact counts on clk1; 5 clk1 cycles with
`en` low (no gated-clock edge, `q` held) and the restart; back to clk0 mid-run, 8 exact counts; D1 of
bit 1 forced wrong across one edge (`error` high in that cycle, bit 1 holds, the others count;
`error` low again after the next falling edge, counting goes on); D1 and D2 of bit 1 forced to the
same wrong value (they agree: no `error`, the bit takes it); `error` never high outside the forced
cycle; no gated-clock phase shorter than 5 ns. A negative control in `tests/test_reg4.py` feeds
bit 1's D2 from bit 0's next state and expects the testbench to fail.
