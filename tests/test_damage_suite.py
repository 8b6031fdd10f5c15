"""The CI damage suite over the whole library: each damaged copy must be caught by some check.

For every cell: a spacing cut below the rule, the only contact of a node removed, two inputs
swapped (a single-input cell: its input and output), an inner node cut, a LEF pin moved off its
shape, and a Liberty delay halved.  The checks run in the order the damage is expected to be
caught in, and stop at the first that catches it; the test prints (and appends to
build/damage/suite/caught.jsonl) which check caught what.  A damage no check catches fails.
"""
import json
import re
from pathlib import Path

import pytest

from conftest import CELLS
from secells.paths import BUILD
from secells.draw import cells
from secells.course import damage
from secells.check import drc, funcsim, lvs
from secells.netlist import extract
from secells.views import lef
from secells.char import resim

SUITE = BUILD / "damage" / "suite"


def _work(cell, name):
    w = SUITE / cell / name
    w.mkdir(parents=True, exist_ok=True)
    return w


def check_drc(gds, cell, work):
    r = drc.run(gds, cell, work / "drc")
    return r.count > 0, r.summary()


def check_lvs(gds, cell, work):
    r = lvs.netgen(gds, cells.info(cell).cdl, cell, work / "lvs")
    return not r.match, r.summary()


def check_function(gds, cell, work):
    net = extract.rc_netlist(gds, cell, work / "pex")
    bad = funcsim.compare(cell, net, "typ", work=work / "sim")   # not the shared build/func/<cell>
    first = f"; first: step {bad[0].step} {bad[0].pin} model {bad[0].model} spice {bad[0].spice}" if bad else ""
    return bool(bad), f"function typ: {len(bad)} mismatching sample(s){first}"


CHECKS = {"DRC": check_drc, "LVS": check_lvs, "function": check_function}


def report(cell, dmg, caught_by, detail, tried):
    line = {"cell": cell, "damage": dmg, "caught_by": caught_by, "detail": detail, "tried": tried}
    print(f"\n{cell} / {dmg}: " + (f"CAUGHT by {caught_by}: {detail}" if caught_by
                                   else f"NOT CAUGHT (tried {', '.join(tried)})"))
    SUITE.mkdir(parents=True, exist_ok=True)
    with open(SUITE / "caught.jsonl", "a") as f:          # one short line per write: O_APPEND-safe
        f.write(json.dumps(line) + "\n")


def first_catch(gds, cell, work, order):
    tried = []
    for name in order:
        tried.append(name)
        caught, detail = CHECKS[name](gds, cell, work)
        if caught:
            return name, detail, tried
    return None, "", tried


def swap_pair(cell):
    info = cells.info(cell)
    ins = info.inputs
    return (ins[0], ins[1]) if len(ins) >= 2 else (ins[0], info.outputs[0])


GDS_DAMAGES = {
    # name: (make(gds, cell, out) -> damaged gds, checks in the order expected to catch it)
    "spacing cut below the rule": (lambda g, c, o: damage.spacing_cut(g, c, o), ["DRC", "LVS"]),
    "only contact of a node removed": (lambda g, c, o: damage.remove_only_contact(g, c, o),
                                       ["LVS", "function", "DRC"]),
    "two inputs swapped": (lambda g, c, o: damage.swap_pins(g, c, o, *swap_pair(c)), ["LVS", "function"]),
    "inner node cut": (lambda g, c, o: damage.cut_inner_node(g, c, o), ["LVS", "function"]),
}


@pytest.mark.parametrize("dmg", sorted(GDS_DAMAGES))
@pytest.mark.parametrize("cell", CELLS)
def test_layout_damage_is_caught(built, cell, dmg):
    make, order = GDS_DAMAGES[dmg]
    work = _work(cell, re.sub(r"\W+", "_", dmg))
    bad = make(built[cell], cell, work / f"{cell}.gds")
    caught_by, detail, tried = first_catch(bad, cell, work, order)
    report(cell, dmg, caught_by, detail, tried)
    assert caught_by, f"{cell}: damage '{dmg}' was caught by no check ({', '.join(tried)})"


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pin_moved_is_caught(built, cell, tmp_path):
    """A LEF pin RECT moved by one Metal2 pitch, off its Metal1 shape: the LEF-versus-layout check."""
    good = lef.write_lef({cell: cells.info(cell).pins}, tmp_path / "good.lef")
    assert lef.lef_mismatches(good, cell, built[cell]) == []
    pin = cells.info(cell).inputs[0]
    text = good.read_text()
    m = re.search(rf"(  PIN {pin}\n.*?RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", text, re.S)
    x1, y1, x2, y2 = map(float, m.groups()[1:])
    moved = text[:m.start(2)] + f"{x1 + 0.48:.3f} {y1:.3f} {x2 + 0.48:.3f} {y2:.3f}" + text[m.end(5):]
    bad = tmp_path / "moved.lef"
    bad.write_text(moved)
    found = lef.lef_mismatches(bad, cell, built[cell])
    report(cell, "LEF pin moved off its shape", "LEF vs layout" if found else None,
           "; ".join(found)[:200], ["LEF vs layout"])
    assert found


def _liberty_case(cell):
    lib = resim.pdk_lib(cell, "typ")
    assert Path(lib).exists(), f"{lib} does not exist: run `make` (it characterizes every cell)"
    return lib


@pytest.mark.parametrize("cell", CELLS + ["sg13g2_inv_1", "sg13g2_dlhq_1"])
def test_liberty_delay_halved_is_caught(cell, tmp_path):
    """Every cell_rise value of the cell halved in a copy of its Liberty: the re-simulation check
    (secells/resim.py, within 10 %) fails on the copy and passes on the original."""
    lib = _liberty_case(cell)
    good = resim.check(cell, "typ", lib=lib)
    print(good)
    assert good.ok(), f"re-simulation disagrees with the undamaged Liberty: {good}"
    bad_lib = damage.halve_liberty_delay(lib, cell, tmp_path / "halved.lib")
    bad = resim.check(cell, "typ", lib=bad_lib)
    report(cell, "Liberty delay halved", None if bad.ok() else "re-simulation (resim, 10 %)", str(bad),
           ["re-simulation"])
    assert not bad.ok()
