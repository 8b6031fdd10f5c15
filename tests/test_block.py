"""The allcells block: OpenROAD places and routes every row cell beside kit cells, and the merged
GDS passes the kit's DRC and LVS; OpenSTA times it with our Liberty and the block's SPEF; the
detailed router finds access points on every pin. The flow runs once per session (module fixture)."""
import re

import pytest

from secells.paths import BUILD
from secells.flow import block, blockverilog
from secells.tech import lefread

pytestmark = pytest.mark.xdist_group("block")


@pytest.fixture(scope="module")
def blk():
    res = block.run(BUILD / "block")
    (res.work / "block.md").write_text(block.report(res))
    print(block.report(res))
    return res


def test_committed_verilog_is_generated(blk):
    """blocks/allcells/allcells.v is what the generator writes for today's cell list."""
    committed = (block.BLOCK_DIR / "allcells.v").read_text()
    assert committed == blockverilog.verilog(blk.cells), \
        "blocks/allcells/allcells.v is stale: copy build/block/allcells.v over it"


def test_every_cell_twice(blk):
    assert blk.cells, "no cells found in the LEF"
    for c in blk.cells:
        assert blk.instances.get(c, 0) >= blockverilog.COPIES, f"{c}: {blk.instances.get(c, 0)} instances after routing"
    kit = [m for m in blk.instances if m.startswith("sg13g2_")]
    assert len(kit) >= 2, "the block must mix kit cells with ours"


def library_cells(lef_path) -> set[str]:
    """The library as it ships: every cell folder (cells/) and every MACRO of the LEF."""
    return set(block.cells.names()) | set(re.findall(r"^MACRO\s+(\S+)", lef_path.read_text(), re.M))


def test_block_has_every_cell_of_the_library(blk):
    """The routed block's cells of ours against the library's cell list (double height included):
    a cell missing from the block fails here by name."""
    routed = {m for m in blk.instances if m.startswith("sec_")}
    missing = sorted(library_cells(blk.work / "secells.lef") - routed)
    assert not missing, f"cells of the library missing from the routed block: {missing}"
    tall = [c for c in routed if lefread.cell_size(c, blk.work / "secells.lef")[1] > blockverilog.ROW_HEIGHT + 1e-6]
    assert tall, "no double-height cell in the block"


def test_library_comparison_names_a_missing_cell(blk):
    """Negative control of the comparison above: a library with one more cell than the block."""
    routed = {m for m in blk.instances if m.startswith("sec_")}
    lib = library_cells(blk.work / "secells.lef") | {"sec_notinblock_1"}
    assert sorted(lib - routed) == ["sec_notinblock_1"]


def test_double_height_cells_on_matching_rails(blk):
    """Each double-height cell's lower row is an N row (VSS at its bottom and top, VDD in the middle)."""
    text = (blk.work / "allcells.def").read_text()
    rows = {int(y): o for y, o in re.findall(r"^ROW \S+ \S+ \d+ (\d+) (\S+)", text, re.M)}
    seen = 0
    for c in blk.cells:
        if lefread.cell_size(c, blk.work / "secells.lef")[1] <= blockverilog.ROW_HEIGHT + 1e-6:
            continue
        for name, y in re.findall(rf"^\s*- (\S+) {c} .*?\( -?\d+ (-?\d+) \)", text, re.M):
            seen += 1
            assert rows.get(int(y)) == "N", f"{name} ({c}) at y={y}: lower row {rows.get(int(y))}"
    assert seen


def test_kept_through_synthesis(blk):
    synth = (blk.work / "allcells_synth.v").read_text()
    for c in blk.cells:
        assert len(re.findall(rf"^\s*{c}\s", synth, re.M)) >= blockverilog.COPIES, f"{c} lost in synthesis"


def test_routed_without_violations(blk):
    assert blk.route_violations == 0


def test_drc_clean(blk):
    assert blk.drc is not None
    assert blk.drc.count == 0, blk.drc.summary()


def test_lvs_match(blk):
    assert blk.lvs.match, blk.lvs.summary()


def test_no_pin_without_access_point(blk):
    a = blk.access
    assert a.drt.get("stdCellPinNoAp") == 0, a.drt
    assert a.no_pref == [], a.no_pref
    for c in blk.cells:
        pins = [p for p, d in block.cells.info(c).pins.items() if d in ("input", "output")]
        for p in pins:
            assert a.per_pin.get((c, p), 0) >= 1, f"{c}/{p}: no access point"


def test_sta_typ_with_spef(blk):
    assert block.have_liberty(), "our Liberty (lib/secells_{typ,slow,fast}*.lib) is missing: run `make`"
    s = blk.sta
    # unlinked: only the cells the library declares without a Liberty view (cell.toml
    # [views] liberty = false, named in the figures list); OpenSTA makes black boxes of them
    assert set(s.unlinked) == {c for c in blk.cells if c not in block.cells.characterized()}, s.unlinked
    assert s.unannotated == 0
    assert s.worst_slack is not None and s.worst_slack > 0, s.worst_slack
    assert s.worst_hold is not None and s.worst_hold >= 0, s.worst_hold


def _moved_pin_lef(text: str, cells_: list[str]) -> tuple[str, str, str, float]:
    """Our LEF with one input pin's RECT moved by a multiple of the Metal2 pitch to where it overlaps
    no other Metal1 of its macro (so the router still finds the pin, routes to the moved shape,
    and only the merged GDS can tell): (text, cell, pin, shift)."""
    for cell in cells_:
        mm = re.search(rf"^MACRO {cell}\n.*?^END {cell}\n", text, re.M | re.S)
        body = mm.group(0)
        w = float(re.search(r"SIZE ([\d.]+)", body).group(1))
        rects = [(m.start(), tuple(map(float, m.groups())))
                 for m in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)]
        for pin in block.cells.info(cell).inputs:
            pm = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", body, re.S)
            own = [r for r in rects if pm.start() <= r[0] < pm.end()]
            if len(own) != 1:
                continue
            pos, (x1, y1, x2, y2) = own[0]
            # other Metal1 in the pin's height band, rails excluded
            others = [r for _, r in rects if r != own[0][1] and y1 < r[3] and r[1] < y2 and r[1] > 0.3 and r[3] < 3.5]
            for shift in (0.48, -0.48, 0.96, -0.96, 1.44, -1.44):
                nx1, nx2 = x1 + shift, x2 + shift
                if nx1 < 0.2 or nx2 > w - 0.2:
                    continue
                if any(nx1 - 0.3 < r[2] and r[0] < nx2 + 0.3 for r in others):
                    continue
                s0 = mm.start() + pos + len("RECT ")
                e0 = text.index(";", s0)
                return (text[:s0] + f"{nx1:.3f} {y1:.3f} {nx2:.3f} {y2:.3f} " + text[e0:], cell, pin, shift)
    raise AssertionError("no pin could be moved to a free spot")


def test_moved_lef_pin_fails_lvs_or_drc(blk, tmp_path):
    """Negative control: one pin RECT of our LEF moved off its shape (by whole Metal2 pitches, to free
    space) makes the merged block's LVS (or DRC) fail."""
    text, cell, pin, shift = _moved_pin_lef((blk.work / "secells.lef").read_text(), blk.cells)
    moved = tmp_path / "moved.lef"
    moved.write_text(text)
    bad = block.run(BUILD / "block_moved_pin", lef_path=moved, checks=("lvs", "drc"), stop_on_lvs_fail=True)
    print(cell, pin, shift, bad.lvs.summary(), bad.drc.summary() if bad.drc else "")
    assert not bad.lvs.match or bad.drc.count > 0
