# allcells: every cell of secells, placed and routed beside kit cells

    python3 -m secells.flow.block          # flow + DRC + LVS + STA + access points -> build/block/, reports/block.md
    python3 -m pytest tests/test_block.py

| file | what |
|---|---|
| `allcells.v` | the block, **generated** by `secells.flow.block.verilog()` from the cell list (do not edit; `test_committed_verilog_is_generated` fails when it is stale: copy `build/block/allcells.v` over it) |
| `allcells.sdc` | one 10 ns clock, 2 ns input/output delays |
| `flow.tcl` | the plain OpenROAD Tcl flow (floorplan, tracks, PDN, placement, fillers, routing, extraction) |
| `access.tcl` | reads the access points that the detailed router's pin access stored in the routed ODB |

## The block

Every cell of the library appears twice (`COPIES`), double-height flip-flops included, each
instance `(* keep *)`; `secells.flow.blockverilog.block_cells()` takes the cell list and fails on
a cell missing from the LEF or not a whole number of rows high. Kit `sg13g2_dfrbp_1` launch flops drive the inputs (Q, and Q_N for an `X_N`
input whose `X` is also an input, as `sec_xor2c_1` takes them); the second copy of each cell is
fed through kit `sg13g2_buf_1`s; each cell's outputs are XOR-ed with kit `sg13g2_xor2_1` into a
kit capture flop whose Q is a block output. So every pin of our cells is on a timed flop-to-flop
path. The list of cells is never written by hand: a new cell in `cells/` enters the block on the
next run. Yosys maps the block with the kit Liberty; our cells are black boxes (declared from
`cell.toml`), so synthesis does not depend on our Liberty.

Fillers `sg13g2_decap_8/4`, `sg13g2_fill_2/1` fill the rows. The kit has no tap cells (every
kit cell carries its own ties) and neither do we, so the block has none.

## Why plain OpenROAD Tcl and not ORFS

Both were possible (ORFS with `ADDITIONAL_LEFS/GDS/*_LIBS`); the plain Tcl flow was chosen as the
more robust one for this job:

* **Tracks.** The platform's `make_tracks.tcl` lays Metal2 on a 0.42 grid (and Metal1/3 on 0.48);
  our cells and the kit's pins are drawn for the tech-LEF grid (Metal2 x pitch 0.48 offset 0,
  Metal1/3/5 horizontal pitch 0.42). `flow.tcl` makes the tracks on that grid directly instead of
  overriding a platform script.
* **Small die.** The platform `pdn.tcl` needs a core of at least ~100 um (TopMetal ring, 75.6 um
  straps). Our block is ~68 x 64 um; `flow.tcl` has a ring-less PDN (Metal1 followpins, Metal4
  vertical and Metal5 horizontal straps, VDD/VSS pins on Metal5).
* **No Liberty dependency before timing.** ORFS needs our Liberty at synthesis, floorplan and
  every resizer step; the Tcl flow places and routes with the kit Liberty alone and adds ours when
  it exists (`lib/secells_*.lib`), so layout, DRC, LVS and access points are checked even while
  characterization is pending.
* **Time.** Synthesis + place and route + extraction takes ~8-15 s against ~1-1.5 min for ORFS on
  a block this size; the whole test module (flow, DRC, LVS, STA, negative control) stays near
  2 minutes on 2 cores, inside the 60-minute CI budget.
* **Fewer moving parts.** No Makefile variables whose names change between ORFS versions, and all
  output goes to `build/block/` (git-ignored).

## Double-height cells

Two steps from `blocks/common/`, shared with `blocks/reg4` (its ORFS hooks):

* `place_double_height.tcl`, after global placement: OpenROAD 26Q2's detailed placement snaps a
  two-row cell to the nearest row pair of either parity without looking at the rails, which put
  our flip-flops' middle VDD rail on VSS followpins. The script moves each two-row cell to the
  nearest N row pair (and site) free of the others, and fixes it (odb FIRM); detailed placement
  then legalizes the rest.
* `pdn_clear.tcl`, after global routing: the PDN's via stacks (followpin to Metal4 strap) are made
  before placement and land on any cell; ours have Metal2/Metal3 on their rails (the flip-flops'
  VSS strap and Metal3 tracks, sec_ckmux2_1's Metal2 nets over both rails). Every stack within
  0.25 um of such a shape is removed (vias and its Metal2/Metal3 pads); every followpin must
  keep a via.

Known order constraints (see shared notes): DEF/ODB are written **before** `extract_parasitics`
(it drops min-area patches), and `global_connect` runs again after `filler_placement`.

## Checks (tests/test_block.py, one flow per module, xdist group `block`)

* the routed block has every cell at least twice and kit cells, with 0 detailed-route violations;
* its cells of ours equal the library's (the cell folders and the LEF's MACROs): a missing cell
  fails by name (a negative control adds a cell the block lacks); at least one is double height;
* every double-height cell's lower row is an N row (VSS at its bottom and top, VDD in the middle);
* the merged GDS (DEF merged with the kit's GDS and ours in KLayout, with the ORFS platform layer map)
  is clean under the kit's `run_drc.py --no_density`;
* the kit's `run_lvs.py --run_mode=deep` matches it against `write_cdl -include_fillers -masters
  {kit CDL, our hand-written CDLs}` of the routed ODB, followed by those subcircuits;
* OpenSTA with the kit's and our typical Liberty, the routed netlist and the block's SPEF: no unlinked
  cell (every cell of ours has a Liberty view), no unannotated net, positive setup and non-negative hold slack;
* the detailed router reports `#stdCellPinNoAp = 0`, every connected instance pin has a preferred
  access point, and every pin of our cells has at least one access point; counts per pin of ours are
  reported beside the kit cells' in `reports/block.md`;
* negative control: our LEF with one input pin RECT moved by whole Metal2 pitches to free space
  (so the router still reaches it) makes the block's LVS fail.
