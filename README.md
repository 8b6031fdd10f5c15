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
```

Both check that the EDA tools (Magic, netgen, ngspice, KLayout, Icarus, Verilator, OpenROAD, OpenSTA)
and the kit (`$PDK_ROOT/ihp-sg13g2`) are where this machine keeps them; the Python packages come from
PyPI (`requirements.txt`). Graders: `make grade LAB=N [SUBMISSION=cell.tcl|cell.mag|cell.gds]`.

## Cells

| cell | lab | function | kit counterpart |
|---|---|---|---|
| `sec_tglat_1` | 1 | transmission-gate D latch, high enable | `sg13g2_dlhq_1` |
| `sec_celem_1` | 2 | inverting C-element with weak long-channel keeper | — |
| `sec_dly6_1`, `sec_dly8_1`, `sec_dly10_1` | 3 | delay elements of 6/8/10 inverters | `sg13g2_dlygate4sd3_1` |
| `sec_xor2c_1` | 4 | XOR fed true and complement inputs (paper Fig. 7) | `sg13g2_xor2_1` |
| `sec_tsff6_1`, `sec_tsff8_1`, `sec_tsff10_1` | 6 | time-shifted-output flip-flop (paper Fig. 4), double height | `sg13g2_dfrbp_1` |
| `sec_wpff6_1`, `sec_wpff8_1`, `sec_wpff10_1` | 6 | flip-flop with wide-error-pulse detection (paper Fig. 6/7), double height | `sg13g2_dfrbp_1` |

## Layout of the repository

Data flows one way: rules -> template -> cell layout -> GDS -> checks -> views.

| path | job |
|---|---|
| `secells/rules.py` | the kit's rule values by rule name (`R["M1.b"]`) from the KLayout deck's JSON; pitches, offsets and the site from the kit's LEF |
| `secells/template.py` | the row template: rail width, tie strips, NWell and pSD edges, device regions, Metal1/Metal2 track grid — each computed from named rules |
| `secells/layout.py`, `secells/stick.py` | layout primitives (rectangles on Magic's layers, contacts, vias, wires, the row frame) and the transistor-column placer |
| `secells/compose.py` | the Lab 6 flip-flops: Lab cell layouts placed (frames off, second row mirrored) in one or two rows and routed in Metal2 stubs / Metal3 tracks |
| `secells/magic.py` | writes a cell as Magic Tcl and runs `magic -dnull -noconsole`; GDS out |
| `secells/drc.py`, `secells/lvs.py`, `secells/extract.py`, `secells/pex.py` | kit DRC, LVS (run_lvs.py and netgen), Magic extraction (LVS and RC) |
| `secells/spice.py`, `secells/funcsim.py` | ngspice runner; the same vectors through the Verilog model (Icarus) and the extracted netlist |
| `secells/characterize.py`, `secells/liberty.py`, `secells/calibrate.py`, `secells/resim.py` | characterization from our own ngspice runs, Liberty writer, calibration against the kit |
| `secells/lef.py`, `secells/pinaccess.py` | LEF from the GDS; on-grid Via1 pin-access count |
| `secells/abutment.py`, `secells/kitxor.py` | KLayout-built abutment arrays (with kit cells); XOR against every kit cell |
| `secells/damage.py` | damaged copies for negative controls |
| `secells/cells.py`, `secells/build.py` | the cell list and the build driver |
| `secells/specify.py` | the Verilog models' specify numbers, rewritten by `make` from the typical Liberty (paths stay hand-written) |
| `cells/<cell>/` | one folder per cell: `layout.py`, hand-written `<cell>.cdl`, Verilog model `<cell>.v`, `cell.toml` (pins, Liberty function, test vectors) |
| `labs/labN/` | handout, pin plan and grader data per lab |
| `lib/` | `secells.lef`, `secells_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` |
| `reports/` | short generated reports (tau, calibration, block) |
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
- Characterization is our own ngspice 45 driver (`secells/characterize.py`): on PyPI `lctime` is not
  served and `charlib` does not fit state-holding cells (no OSDI models in its subprocess mode, no
  power or leakage, no C-element), see `../shared/notes/toolchain.md`. Inputs are driven with the
  waveform of a kit inverter loaded to each table slew (a linear ramp is 5-19 % off); setup/hold by
  bisection on a 10 % clk->Q push-out. `liberty-parser` (0.0.29, reads the kit's files) is used only to
  *read* Liberty (calibration, re-simulation, datasheets); our own writer gives byte-stable output.
  `numpy` holds the tables. `reports/calibration.md` compares the same characterizer on the kit's
  inv_1, dlhq_1 and dfrbp_1 with the kit's Liberty: median delay difference -1.9 % (typ), -1.4 % (slow).
  Pin capacitance is the pin's charge over the input transition (until the driver's waveform reaches
  98 % of its swing) divided by VDD; after that the output's swing adds Miller charge no driver sees
  as load. Measured on kit inv_1 with ideal ramps: the charge over the ramp alone is 2.66-3.44 fF
  against the kit's range 2.57-3.27 fF, over the whole edge 3.75 fF. Ours now: inv_1 +2.4/+0.3 % (typ),
  -2.5/-2.5 % (slow); median over the 12 kit pins +10.9 % (typ, was +22.1 %). Known gap: latch and
  flip-flop pins stay -24..+87 %; the kit's nominal is the minimum of its range for clock falls, and
  which input state it takes needs its own study.
- The block flow (`blocks/allcells/`) is plain OpenROAD Tcl rather than ORFS: it makes the routing
  tracks on the template's Metal2 grid and needs no power ring; see its README.

## Timings on this machine

Per cell and step, medians of 3 runs: `reports/timing.md` (`python3 -m secells.timing`). The
kit's DRC deck dominates (11-16 s a cell, mostly start-up); Magic drawing, Magic extraction and
netgen take under 0.5 s, run_lvs.py about 5 s, the functional vectors in ngspice about 1 s.
From a fresh clone, `make` took 369 s on 6 cores (the Liberty characterization of 6 cells x 3
corners is most of it) and regenerated every committed LEF, Liberty, report and datasheet byte
for byte. Shared machines are noisy: read these as ratios.
