# secells — soft-error-tolerant standard cells for IHP SG13G2

Reference cells and graders for a university layout course built around storage cells that survive
soft errors (Ruan, Namba and Ito, IEICE Trans. E92-D(8), 2009). Every cell is drawn by our own Python
into Magic 8.3 Tcl, signed off with the kit's own KLayout DRC and LVS decks and netgen, simulated after
parasitic extraction, and shipped with LEF, Liberty, a Verilog model and a datasheet.

## The two commands

```sh
make          # installs the Python packages it needs, then builds every cell and view
make test     # installs what it needs, then runs every check with pytest (what CI runs: .ci/run)
make calibrate  # the full calibration against the kit (kit flip-flop too), about 3x longer
make bench      # legacy vs fast characterization side by side: reports/bench.md
```

Both check that the EDA tools (Magic, netgen, ngspice, KLayout, Icarus, Verilator, OpenROAD, OpenSTA)
and the kit (`$PDK_ROOT/ihp-sg13g2`) are where this machine keeps them; the Python packages come from
PyPI (`requirements.txt`). Graders: `make grade LAB=N [SUBMISSION=cell.tcl|cell.mag|cell.gds]`.

## Graders

`python3 -m secells.course.grade --lab N --submission file` exits **0** when graded with full marks, **1**
when graded with points lost, **2** when the submission cannot be graded (the message, on stderr too,
names the file and the problem); the JSON score goes to `build/grade/labN/score.json` as before.
`make grade LAB=N SUBMISSION=file [OUT=dir]` runs the same; make itself can only exit 0 or 2, so it exits
0 for full marks and 2 otherwise, and names the grader's code (`Error 1` / `Error 2`). A Tcl or `.mag` submission runs in Magic inside a
bwrap sandbox (`secells/course/sandbox.py`; `make setup` installs Debian's `bubblewrap`): the system, the
repository, the kit and every other student's results are read-only, only the submission's own folder
is writable, `/tmp` is private, there is no network, and Magic is stopped after `--time-limit` (60 s) or
`--memory-limit` (2048 MB). The lab's reference data (pin plan, CDL, cell.toml, Verilog model,
`reports/tau.md`) are read before the submission runs, graded against those copies and checked unchanged
after. The template part reads every layer: all shapes lie inside the prBoundary except the template's
own reach past it (NWell NW.e past the sides and over the well tie, pSD's overhang and the substrate tie's
enclosure, ties and rails centred on the row edges; `secells/course/frame.py` states each with its
reason), and the area score uses the geometry's extent. A cell over 100 sites is not graded.

The bad-input corpus (`tests/cases/bad/expect.toml`, run by CI through the command line inside a
read-only harness that lets the grader write only into its output folder):

| case | exit | message |
|---|---:|---|
| file that does not exist | 2 | `no_such_cell.tcl: no such file (give a Magic .tcl script, a .mag or a .gds)` |
| empty file | 2 | `empty.tcl: the file is empty` |
| Tcl that is not Tcl | 2 | `Magic rejected not_tcl.tcl: Magic rejected the script: missing close-brace` |
| a cell of another name | 2 | `grade_wrong_name.tcl: the submission's cell is named sec_latch_1; Lab 1 asks for a cell named sec_tglat_1` |
| truncated GDS | 2 | `truncated.gds: not a readable GDS, truncated or damaged (...)` |
| GDS with two top cells | 2 | `two_tops.gds: has 2 top cells (sec_scratch, sec_tglat_1); a submission is one cell (with its subcells under it)` |
| GDS on layers the kit does not have | 2 | `unknown_layers.gds: has shapes on layer(s) 250/0, 1000/7, which the SG13G2 kit does not have (is it a layout for this kit?)` |
| .mag naming a missing subcell | 2 | `sec_celem_1.mag: uses subcell(s) sec_keeper_1, which are not among the .mag files beside it (submit them together, or flatten the cell)` |
| Tcl that loops forever | 2 | `loop.tcl: Magic had not finished after 5 s and was stopped (does the script loop forever?)` (CI passes `--time-limit 5`) |
| Tcl that writes into the repository | 2 | `writes_repo.tcl: the script tried to write outside its own folder (couldn't open ".../labs/lab1/cheat.txt": read-only file system); a submission may only draw its cell` |
| huge cell (125 sites) | 2 | `huge.tcl: the cell's geometry is 60 um wide, 125 sites; a lab cell is at most 100 sites` |
| cell drawn mirrored (upside down) | 1 | template 0: `the cell is drawn upside down (mirrored about the x axis): VDD is labelled on the bottom rail and ...` (75/100) |
| rails, wells, ties stretched 2.4 um past the outline | 1 | template 0: `shapes lie outside the cell's prBoundary: Activ (1/0) reaches 2.4 um further past the right edge than the template allows (...)`; area 0: `6.24 x 3.78 ... 1.63x the reference (the geometry's extent; the outline says 3.84 x 3.78)` (72/100) |

## Cells

| cell | lab | function | kit counterpart |
|---|---|---|---|
| `sec_tglat_1` | 1 | transmission-gate D latch, high enable | `sg13g2_dlhq_1` |
| `sec_celem_1` | 2 | inverting C-element with weak long-channel keeper | — |
| `sec_dly6_1`, `sec_dly8_1`, `sec_dly10_1` | 3 | delay elements of 6/8/10 inverters | `sg13g2_dlygate4sd3_1` |
| `sec_xor2c_1` | 4 | XOR fed true and complement inputs (paper Fig. 7) | `sg13g2_xor2_1` |
| `sec_ckgate_1` | 5 | latch-based integrated clock gate | `sg13g2_lgcp_1` |
| `sec_ckmux2_1` | 5 | glitch-free clock multiplexer (a flip-flop per clock, cross-coupled enables) | `sg13g2_mux2_1` |
| `sec_tsff6_1`, `sec_tsff8_1`, `sec_tsff10_1` | 6 | time-shifted-output flip-flop (paper Fig. 4), double height | `sg13g2_dfrbp_1` |
| `sec_wpff6_1`, `sec_wpff8_1`, `sec_wpff10_1` | 6 | flip-flop with wide-error-pulse detection (paper Fig. 6/7), double height | `sg13g2_dfrbp_1` |
| `sec_dualff_1` | next term (`lab = 0`) | soft-error-tolerant flip-flop using duplication (paper Fig. 1): two data copies D1, D2, no delay element, single height | `sg13g2_dfrbp_1` |
| `sec_wpffr10_1` | next term (`lab = 0`) | `sec_wpff10_1` with an active-low asynchronous reset RESET_B (issue 16): clears every latch (masters' storage gate a NAND2, slaves' a NOR2), so Q = 0 and ERROR = 0; double height | `sg13g2_dfrbp_1` |
| `sec_swpff10_1` | next term (`lab = 0`) | `sec_wpff10_1` with a scan mux per data copy (issue 16): D1' = SCE ? SCD : D1, D2' = SCE ? SCD : D2 (transmission gates, SCE buffered once), so in scan mode both copies carry SCD, Q = SCD at the edge and ERROR stays low; pins named as `sg13g2_sdfbbp_1` names them; double height | `sg13g2_dfrbp_1` |
| `sec_dicelat_1` | 7 | DICE latch (dual interlocked storage cell, Calin et al. 1996), high enable: a single struck storage node does not flip it | `sg13g2_dlhq_1` |

Every cell has a Liberty view at typ, slow and fast (the three files in `lib/`), the capstone
flip-flops included: the PFFs joined the fast file once characterization was cheaper (issue 11;
before, their fast corner alone measured 3347-4194 ngspice CPU s a cell; now 1209-1606 s). The reset
PFF is at typ and slow only (`[views] liberty_corners`), and the scan PFF has no Liberty view yet
(`[views] liberty = false`; characterized at typ and slow in 4000 / 4281 ngspice CPU s, not
committed): CI regenerates every committed Liberty from a fresh clone, the previous landing's CI
timed out, and these corners would add about 10400 CPU s to every run; the figures list names what
is missing. The flip-flops are
characterized on per-cell table grids (`[char]` in `cell.toml`: a 3x3 subset of the kit's indices
with the datasheet point, 2x2 constraint tables, one state per arc edge, a preamble step longer than
tau), with the PFF's ERROR as a latch group of its own. Their characterization is the largest single
cost of a fresh build and of every CI run: the 49 cell-corners of the three files took about 23000
ngspice CPU s (2026-12-17, the final method; a PFF 1189-1713 s a corner, the reset PFF 2260 / 2334,
a TFF 237-350; the scan PFF at typ: setup/hold 1747 s, pin capacitance 746, arcs 478, the method's
shortcut checks 473, leakage 395).

## The proofs

- **Glitch proof** (`secells/check/glitch.py`, `reports/glitch.md`): the clock mux on its extracted
  netlist at typ and slow, clocks at unrelated periods (2.0 / 2.74 ns) and at equal periods with an
  offset, S switched 40 times each way at phases spread over both periods (a golden-ratio sequence in
  one long run); every pulse at X measured; pass: none shorter than the shorter half-period less 5 %,
  no runt, X reproducing the new clock from its third rising edge at the latest. The kit's plain
  `sg13g2_mux2_1` under the same sweep is the negative control (it glitches). The clock gate: GATE
  toggled over CLK's phases; GCLK pulses are whole CLK high phases or absent; GATE edges inside the
  cell's own setup/hold window (its Liberty) are listed apart, as for the kit's `lgcp_1`.
- **Pulse experiment** (`secells/char/pulse.py`, `reports/pulse.md`): the paper's experiment on the
  extracted capstone flip-flops at typ and slow: a pulse of width w on D1 only (TFF: on D) ending at p
  from the clock edge, both polarities, a (w, p) grid in units of the measured tau of that length and
  corner; every point corrected, detected or silent; W(n), the widest pulse corrected everywhere; a
  stuck D1.  The dual FF (`sec_dualff_1`, no delay element, no ERROR) on a small grid in units of
  `sec_dly10_1`'s tau: a pulse on one copy is corrected whatever its width, a stuck D1 too. `reports/capstone.md` (`secells/char/capstone.py`) sets the six flip-flops beside
  `sg13g2_dfrbp_1`: clock-to-Q, setup, hold, area, internal energy, leakage and the paper's average
  power over 3.5 cycles of a 4 ns clock.
- **Critical charge** (`secells/char/qcrit.py`, `reports/qcrit.md`): for every storage node of every
  storage cell (latch, C-element, the DICE latch, the six capstone flip-flops and the dual FF in both
  clock phases; `sg13g2_dlhq_1` and `sg13g2_dfrbp_1` from the kit's netlist as reference), at typ and
  slow, the smallest charge of a double-exponential strike (5 / 50 ps) that flips the output, by
  bisection to 0.05 fC under a 100 fC ceiling ("> 100" when one node alone never flips it), and the
  same for two nodes struck together (a table's `pairs`, the charge on each). A cell is added by a
  `[qcrit]` table in its `cell.toml` (storage nodes by their CDL names, storing states as input steps,
  pairs; `secells/char/qcritspec.py`); the CDL names are found on the extracted netlist by graph
  matching (`secells/netlist/netmap.py`); the strike, the bisection and the planted controls are
  `secells/char/qcritsim.py`. The plain latch flips at 9.55 / 7.74 fC (typ / slow), the kit's
  dlhq_1 at 8.72 / 6.91; the DICE latch not from any one node up to 100 fC, but from 8 of its 12
  (pair, stored value) cases, X2 + X3 at 5.83 / 4.66 fC on each (`cells/sec_dicelat_1/README.md`);
  the dual FF from no node up to 100 fC. The whole report costs about 2000 ngspice runs (84 CPU
  minutes and 77 min wall on two ngspice processes while the machine ran at load 40; the ten-cell
  report before it, 1765 runs, took 40 CPU minutes on a quieter machine); `make` keeps the results per cell and corner (`build/qcrit/cache/`, keyed by netlist,
  table, `qcritsim.py`'s source and corner: editing the report writer reruns nothing) and reruns only
  what changed. CI recomputes one latch node against the report and plants extra capacitance on it
  (`tests/test_qcrit.py`, about 20 s CPU); `tests/test_upset.py` checks that the report shows the
  DICE latch's hardening and weakness (a planted report with one node flipping is caught), strikes
  its X1 and X4 at the ceiling (it holds) and X1 again with X1 and X3 bridged by a planted 1 ohm (it
  flips), and recomputes X1 + X3 against the report with planted capacitance (about 25 s CPU).

## Figures not yet met, and releases

The library's promises in numbers live in one list, `targets.toml`: delay, area, leakage and
internal energy against each cell's kit counterpart (typ and slow), on-grid pin access, the
characterizer's calibration medians, and `make test`'s time on two cores. Each row names the function
of `secells/flow/figures.py` that measures it from what the build produced. `make` writes
`reports/figures.md` (met and not met, value, bound, gap); `make test` measures the list again after
the session and prints the rows NOT MET just above pytest's summary line. A row not met does not fail
CI; a row that cannot be measured does. Nothing else may be skipped: a skipped or xfailed test fails
the session (`tests/conftest.py`).

```sh
make release VERSION=x.y.z   # writes VERSION and a CHANGELOG.md entry; refuses, naming the rows,
                             # while the figures list has a row (needs a finished make and make test)
```

## Layout of the repository

Data flows one way: rules -> template -> cell layout -> GDS -> netlists -> checks -> characterization
-> views -> course -> flows. `secells/` has one subpackage per stage, in that order; a module imports
only from its own stage or below (`tests/test_imports.py` holds the order and fails on an import
circle, an upward import or a module over 500 lines).

| path | job |
|---|---|
| `secells/paths.py` | where sources and outputs lie (`build/gds/<cell>.gds`, the RC netlists, `lib/`, `reports/`) |
| `secells/tech/` | the kit: `pdk` (kit paths), `rules` (rule values by name, `R["M1.b"]`, from the KLayout deck's JSON; pitches and site from the tech LEF), `template` (rail width, ties, NWell/pSD edges, device regions, Metal1/Metal2 grid, each from named rules), `corners` (PVT corners, Liberty file names), `lefread`, `libread` (reading LEF and Liberty text) |
| `secells/draw/` | `layout` (rectangles on Magic's layers, contacts, vias, wires, row frame), `stick` (transistor-column placer), `delayline` (the Lab 3 inverter chains), `compose` (the Lab 6 flip-flops: Lab cell layouts placed in one or two rows, second row mirrored, routed in Metal2 stubs and Metal3 tracks), `magic` (Cell -> Magic Tcl, `magic -dnull -noconsole`), `cells` (the cell list and cell.toml), `gds` (a cell's GDS, rebuilt when its sources change) |
| `secells/netlist/` | `cdl` (hand-written schematics read and checked), `logic` (a cell's behaviour as a state machine), `extract` / `pex` (Magic LVS and RC extraction; RC extraction runs in a fixed folder `/tmp/secells-rcx/<cell>` with a fixed environment under `setarch -R`, because Magic's sums follow memory addresses and otherwise change a capacitor's last digit from run to run and checkout to checkout), `spice` (ngspice runner), `netmap` (schematic net names on an extracted netlist, by graph matching) |
| `secells/check/` | `drc`, `lvs` (run_lvs.py and netgen), `funcsim` (Verilog model vs extracted netlist), `geometry` (a GDS's pins and nets), `pinaccess` (on-grid Via1 count), `abutment` (KLayout-built arrays with kit cells; the kit's own QA arrangement of every cell against every cell and the kit cells they compete with), `kitxor` (XOR against every kit cell: any width, eight orientations, layer by layer, slivers under 20 nm ignored) |
| `secells/char/` | characterization from our own ngspice runs: `settings` (indices, criteria), `spec` (what a cell is to the characterizer), `deck` (parallel ngspice decks), `drivers` (kit-inverter input waveforms), `bench`, `pincap`, `leakage`, `arcs`, `constraints`, `search` (setup/hold search; recovery/removal of a clear or preset is the same search with its release as the data edge), one job each; `characterize` (runs them, caches); `tau` (Lab 3 delays), `resim` (one arc against its table), `calibrate` (against the kit's Liberty), `kitpincap` / `kitpower` / `kitenergy` / `kitconventions` (which definitions the kit's pin capacitance, internal power, leakage and pulse width follow: `reports/kit_conventions.md`), `benchmark` (legacy vs fast method); `qcrit` / `qcritsim` / `qcritspec` (critical charge of the storage nodes on the extracted netlists: the report and its cache; the strike, the bisection, one node or two struck together, the planted controls; the `[qcrit]` table) |
| `secells/views/` | `lef` (LEF from the GDS), `liberty` (the Liberty writer; `python3 -m secells.views.liberty` characterizes and writes), `specify` (the models' specify numbers from the typical Liberty), `datasheet` |
| `secells/course/` | `grade` (the lab graders, exit 0/1/2), `sandbox` (bwrap: student input runs with only its folder writable, no network, time and memory limits), `submission` (a student's file as GDS, Magic in the sandbox), `frame` (the cell frame from every layer's geometry, the template's reach past the prBoundary, the extent for the area score), `refdata` (the lab's reference data read before a submission runs, checked after), `feedback` (LVS and function failures in words), `damage` (damaged copies for negative controls, traced: a gate's only contact, an internal node) |
| `secells/flow/` | `build` (the build driver run by `make`), `dist` (`make dist`: the library as users take it), `block` / `blockverilog` (the all-cells block), `reg4` / `reg4report` (the ORFS block of issue 15 and its checks), `timing` (step timings), `figures` (the figures list of `targets.toml`), `release` |
| `blocks/` | `allcells/` (every cell twice, plain OpenROAD Tcl), `reg4/` (a four-bit register of `sec_wpff10_1` through ORFS, our views from `make dist`), `common/` (Tcl both use: double-height placement, PDN via clean-up) |
| `cells/<cell>/` | one folder per cell: `layout.py`, hand-written `<cell>.cdl`, Verilog model `<cell>.v`, `cell.toml` (pins, Liberty function, test vectors) |
| `labs/labN/` | handout, pin plan and grader data per lab |
| `lib/` | `secells.lef`, `secells_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` |
| `reports/` | short generated reports (tau, calibration, block, reg4) |
| `tests/` | pytest checks; `tests/cases/` inputs we wrote, `tests/fixtures/` inputs taken from elsewhere |

Build output (GDS, Magic files, extraction netlists, simulation output, routed results) goes to `build/`,
which is never committed.

## The row template

sg13g2_stdcell rows: 3.78 um high (9 Metal1 tracks of the tech LEF's 0.42 pitch), 0.48 um CoreSite
(the Metal2 pitch). Rails are 0.44 um Metal1 centred on the row edges (tie Activ half-height
`Cnt.a/2 + Cnt.c` plus `Cnt.c`); ties are full-width Activ strips with one contact per site at the
site centre, as the kit's cells place them; NWell reaches `NW.e` past the well tie and the cell edge.
The NWell bottom and the pSD edge over the pMOS half are the only values taken from the kit's cells
(measured from `sg13g2_inv_1`): the rules only bound them, and they must equal the kit's so wells
and implants merge when our cells abut the kit's. `tests/test_template.py` shows how each value
follows from its rules and meets the kit.

Device regions: nMOS Activ from `max(pSD strip + pSD.j, tie + Gat.d + Gat.c)` = 0.48 to
`NWell - NW.d` = 1.44; pMOS from `NWell + NW.c` = 2.06 to `pSD top - pSD.i` = 3.30. Between them is a
wiring band for poly contacts and horizontal Metal1.

Pin access: every input and output pin is a vertical Metal1 bar on a Metal2 track (x = 0.48 i)
spanning at least two Metal1-grid crossings (y = 0.42 j) where a Via1 lands with V1.c/V1.c1
enclosure and Mn.b clearance from any internal Metal2.

## Packages and tools

- Python 3.11; `klayout` (PyPI) for GDS work in our own code; the kit's `run_drc.py`/`run_lvs.py` run
  under the machine's `$PYTHON_EXE`. `pytest` and `pytest-xdist` run the checks.
- Characterization is our own ngspice 45 driver (`secells/char/`): on PyPI `lctime` is not
  served and `charlib` does not fit state-holding cells (no OSDI models in its subprocess mode, no
  power or leakage, no C-element), see `../shared/notes/toolchain.md`. Inputs are driven with the
  waveform of a kit inverter loaded to each table slew (a linear ramp is 5-19 % off); setup/hold on
  a 10 % clk->Q push-out, searched on a 256-point grid. `liberty-parser` (0.0.29, reads the kit's
  files) is used only to *read* Liberty (calibration, re-simulation, datasheets); our own writer
  gives byte-stable output. `numpy` holds the tables.
- Two ways to run the same measurements (`secells/char/settings.py`, part of the cache key):
  `LEGACY` (one ngspice process per table point, a full preamble per point, bisection) and `FAST`
  (the default): up to 40 points per process in a `.control` loop (`alter` of the PWL sources and
  loads; identical numbers), a preamble simulated once per state and its node voltages reused
  (`.ic`), runs that stop once input and output have settled (the load's delivered charge then
  counted exactly), constraint windows fitted to each offset and a secant/galloping search that
  ends on the bisection's grid point. The two shortcuts that can move a number (`.ic`, stop) are
  checked per configuration against the run without them and dropped where they differ (the xor's
  floating stack nodes, the flip-flop's falling outputs). FAST's arc, pin-capacitance, leakage and
  preamble runs leave the time step to ngspice's truncation-error control (steps up to 50 ps,
  `chgtol=1e-17 trtol=1`: the default charge tolerance is larger than an internal node's charge and
  would let edges be sampled 50 ps apart) instead of fixed 5-25 ps steps: fewer time points where
  nothing moves, more where an edge is, and closer to a run at a fifth of the fixed steps than the
  fixed steps are; constraint runs, which only time crossings, keep fixed 20 ps steps (a flip-flop's
  cost 1.6x under the error control). Arcs into 0.01 pF and more, whose nodes carry ten times the
  charge, run at `chgtol=1e-16` (16-22 % less CPU, within 0.3 % of the reference). Pin-capacitance
  runs start from their state's preamble (`.ic`) as the arcs do; setup/hold searches run in waves
  along the slew table's diagonals, each starting at its solved neighbours' answer (same grid point,
  fewer probes); a setup/hold run after the reference ends three clock-to-output delays after its
  last edge instead of 2 ns. Every ngspice runs with one device thread (`set num_threads=1` in the
  run's `.spiceinit`: ngspice's default two bought no wall time and cost 15-20 % more CPU, with every
  number identical), and which runs share a deck is fixed (`deck.decks_of`), never a function of the
  machine's core count: the loop's results move in the last digits with the cut, and a Liberty
  regenerated on a 2-core CI must equal the committed one. `make bench` (`python3 -m secells.char.benchmark`) runs both
  on the six cells and `sg13g2_dfrbp_1`, and a reference (fixed steps a fifth of the legacy ones) on
  the six cells, and writes `reports/bench.md`: CPU per cell-corner, ratio, runs per table, largest
  table difference, and each method's largest difference from the reference.
- `secells.char.resim` (one arc against its Liberty table; CI's 10 % check and the damage suite's
  halved delay) keeps the legacy procedure (its own process, the whole preamble) with FAST's step
  control, sizes its windows on the arc it checks, and keeps the simulated value in
  `build/char/resim` under the netlist and the point, so the good and the damaged Liberty are checked
  against one simulation.
- Conventions: a state-dependent input capacitance is booked at its largest state (every reachable
  state is measured; `*_capacitance_range` gives both ends), so the nominal never under-states the
  load in the state timing uses (sec_tglat_1's D: open latch). Minimum pulse width is at least
  0.99/0.6 x slew (a full-swing pulse), as the kit's tables are. Internal power is the supply's
  energy minus the load charge of the arc's own output (other outputs at 1 fF), rise and fall
  averaged. An XOR fed true and complement inputs (`complements` + `network` in cell.toml) has
  arcs from whichever pin of a pair produces the output edge, so STA sees a late complement input.
- `reports/calibration.md` compares the same characterizer on the kit's inv_1, dlhq_1 and dfrbp_1
  with the kit's Liberty, and says which kit numbers are conventions rather than what the kit's
  schematic gives (flip-flop power books the other output's load; pulse width is 1.65 x slew; pin
  capacitance of latch and flip-flop pins matches no single window or state). Pin capacitance is
  the pin's charge over the input transition (until the driver's waveform reaches 98 % of its
  swing) divided by VDD; after that the output's swing adds Miller charge no driver sees as load
  (kit inv_1 within 2.4 %). `reports/kit_conventions.md` (issue 11 part 3) measures what the kit's
  pin capacitance, internal power and leakage can and cannot be on its own schematic (no definition
  gives its latch and flip-flop pins: dlhq_1 GATE's fall value is below its transistors' gate
  charge; its leakage counts the input pins' gate leakage, its typical run at 27 C).
  `Method.kit_pincap` and `Method.kit_leakage` (off by default, out of the cache key while off;
  `python3 -m secells.char.calibrate --kit-conventions`) are the definitions that reproduce the kit's
  inv_1 pin capacitance and the kit's leakage.
- The all-cells block (`blocks/allcells/`) is plain OpenROAD Tcl rather than ORFS: it makes the routing
  tracks on the template's Metal2 grid and needs no power ring; see its README. The register block
  (`blocks/reg4/`) goes through ORFS at `$FLOW_HOME` as a user's design would, with our views from
  `make dist` unchanged; `make test` runs both flows and their checks (`tests/test_block.py`,
  `tests/test_reg4.py`, one xdist group each). Results: `reports/block.md`, `reports/reg4.md`.

## Timings on this machine

Per cell and step, medians of 3 runs: `reports/timing.md` (`python3 -m secells.flow.timing`). The
kit's DRC deck dominates (11-16 s a cell, mostly start-up); Magic drawing, Magic extraction and
netgen take under 0.5 s, run_lvs.py about 5 s, the functional vectors in ngspice about 1 s.
From a fresh clone on 8 cores (2026-12-16, every cell with a Liberty view): `.ci/run` (`make test`)
passed 596 tests in 39 min wall and 303 CPU minutes, two thirds of them in `test_liberty.py`, which
characterizes every cell and corner again (the flip-flops most of it); `make` after it took 4.6 min
and left `git status` clean (every committed LEF, Liberty, report and datasheet regenerated byte for
byte). On two cores that CPU is about 150 min, beyond CI's budget: the figures list's CI-time row
says so on every run. Shared machines are noisy: read these as ratios.
On 2026-12-17 (18 cells; the scan PFF without Liberty), from an empty `build/` on 8 cores shared with
two helpers: `make` characterized 51 cell-corners in 26564 ngspice CPU s (the 49 now in lib/: about
23000), its qcrit report took 49 CPU min; `make test` with those caches passed 736 tests in 17.9 min
wall and 117 CPU min (test_grade 36, test_function 22, test_pulse 18). A fresh clone's CI adds the
characterization: about 500 CPU min in all, 60-65 min on 8 cores and far beyond the 2-core budget.
The stop before this one landed with a CI that ran out of time; the scan PFF's Liberty and the reset
PFF's fast corner stay out of lib/ until characterization is cheaper again.
