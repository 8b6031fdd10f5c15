"""Abutment: our cells in placer arrays, alone and beside kit cells, are DRC-clean."""
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

pytestmark = pytest.mark.xdist_group("abutment")   # one worker builds the arrays

ROOT = Path(__file__).resolve().parent.parent
from _cells import CELLS as _PINS, _ensure_gds  # noqa: E402

CELLS = sorted(_PINS)


@pytest.fixture(scope="module")
def results():
    from secells import abutment
    for c in CELLS:
        _ensure_gds(c)
    c0 = CELLS[0]
    jobs = {
        "self": dict(cells=CELLS),
        "mixed": dict(cells=CELLS + list(abutment.DEFAULT_KIT)),
        # negative control: one copy in row 0 moved 0.10 um right leaves a 0.10 um gap
        # (M1.b: rails 0.10 apart < 0.18; Activ tie strips < Act.b)
        "shifted": dict(cells=[c0], perturb={(0, 2): (100, 0)}),
    }
    with ThreadPoolExecutor(len(jobs)) as ex:
        futs = {k: ex.submit(abutment.check, **v) for k, v in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_self_array_clean(results):
    r = results["self"]
    assert r.count == 0, r.summary()


def test_mixed_row_with_kit_clean(results):
    r = results["mixed"]
    assert r.count == 0, r.summary()


def test_shifted_copy_gives_errors(results):
    r = results["shifted"]
    assert r.count > 0 and r.by_rule.get("M1.b", 0) > 0, r.summary()


def test_array_geometry():
    """Rows are mirrored as a placer mirrors them and every orientation is used."""
    import klayout.db as kdb
    from secells import abutment
    _ensure_gds(CELLS[0])
    out = ROOT / "build" / "abutment" / "geom" / "geom.gds"
    top = abutment.build_array(CELLS + list(abutment.DEFAULT_KIT), out, top="geom")
    ly = kdb.Layout()
    ly.read(str(out))
    orients = {}
    for inst in ly.cell(top).each_inst():
        t = inst.trans
        row = round(inst.bbox().center().y / 3780 - 0.5)   # bbox includes rails/well overhangs
        orients.setdefault(inst.cell.name, set()).add((row % 2, t.angle, t.is_mirror()))  # angle in quarter turns
    # even rows R0 / MY (180 deg + mirror), odd rows MX (0 deg + mirror) / R180
    for name in CELLS + list(abutment.DEFAULT_KIT):
        assert orients[name] == {(0, 0, False), (0, 2, True), (1, 0, True), (1, 2, False)}, (name, orients[name])
