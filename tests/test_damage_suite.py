"""The CI damage suite over the whole library: each damaged copy must be caught by some check.

For every cell: a spacing cut below the rule, the only contact of a node removed, two inputs
swapped (a single-input cell: its input and output), an inner node cut, a LEF pin moved off its
shape, and a Liberty delay halved.  The checks run in the order the damage is expected to be
caught in, and stop at the first that catches it; the test prints (and appends to
build/damage/suite/caught.jsonl) which check caught what.  A damage no check catches fails.
"""
import json
import os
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


# A negative control counts as caught only on the mismatch it planted: a DRC rule by name, a
# difference netgen states (device or net counts or classes, pins) in a run that finished, a
# definite wrong output value (0 for 1 or 1 for 0).  A tool that crashes, a missing report, an
# output that cannot be measured or fewer samples than vectors are never a catch.
DRC_PLANTED = frozenset({"M1.b"})
LVS_PLANTED = frozenset({"devices", "nets", "pins"})


def check_drc(gds, cell, work, planted=DRC_PLANTED):
    r = drc.run(gds, cell, work / "drc")
    hit = {rule: n for rule, n in r.by_rule.items() if rule in planted and n}
    return bool(hit), r.summary() + ("" if hit else f" (planted: {', '.join(sorted(planted))})")


def check_lvs(gds, cell, work, planted=LVS_PLANTED):
    r = lvs.netgen(gds, cells.info(cell).cdl, cell, work / "lvs")
    if not r.completed:
        return False, f"netgen gave no result, which is no catch ({r.detail})"
    hit = r.differences & set(planted)
    return bool(hit), f"{r.summary()}; differs: {', '.join(sorted(r.differences)) or 'nothing'}"


def check_function(gds, cell, work, planted=None):
    net = extract.rc_netlist(gds, cell, work / "pex")
    try:
        bad = funcsim.compare(cell, net, "typ", work=work / "sim")   # not the shared build/func/<cell>
    except funcsim.TooFewSamples as e:
        return False, f"no comparison, which is no catch: {e}"
    wrong = [m for m in bad if m.spice in ("0", "1") and m.model in ("0", "1")]
    first = f"; first: step {wrong[0].step} {wrong[0].pin} model {wrong[0].model} spice {wrong[0].spice}" \
        if wrong else ""
    return bool(wrong), (f"function typ: {len(wrong)} wrong sample(s) ({len(bad) - len(wrong)} unmeasurable "
                         f"not counted){first}")


CHECKS = {"DRC": check_drc, "LVS": check_lvs, "function": check_function}


def report(cell, dmg, caught_by, detail, tried):
    line = {"cell": cell, "damage": dmg, "caught_by": caught_by, "detail": detail, "tried": tried}
    print(f"\n{cell} / {dmg}: " + (f"CAUGHT by {caught_by}: {detail}" if caught_by
                                   else f"NOT CAUGHT (tried {', '.join(tried)})"))
    SUITE.mkdir(parents=True, exist_ok=True)
    with open(SUITE / "caught.jsonl", "a") as f:          # one short line per write: O_APPEND-safe
        f.write(json.dumps(line) + "\n")


def first_catch(gds, cell, work, order):
    """order: [(check name, planted mismatch)]; the first check that finds what was planted."""
    tried = []
    for name, planted in order:
        tried.append(name)
        caught, detail = CHECKS[name](gds, cell, work, planted)
        if caught:
            return name, detail, tried
    return None, "", tried


def swap_pair(cell):
    info = cells.info(cell)
    ins = info.inputs
    return (ins[0], ins[1]) if len(ins) >= 2 else (ins[0], info.outputs[0])


GDS_DAMAGES = {
    # name: (make(gds, cell, out) -> damaged gds, [(check, the mismatch it planted)] in the order expected)
    "spacing cut below the rule": (lambda g, c, o: damage.spacing_cut(g, c, o), [("DRC", {"M1.b"})]),
    "only contact of a node removed": (lambda g, c, o: damage.remove_only_contact(g, c, o),
                                       [("LVS", {"nets", "devices"}), ("function", None)]),
    "two inputs swapped": (lambda g, c, o: damage.swap_pins(g, c, o, *swap_pair(c)),
                           [("LVS", {"pins", "nets"}), ("function", None)]),
    "inner node cut": (lambda g, c, o: damage.cut_inner_node(g, c, o), [("LVS", {"nets"}), ("function", None)]),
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


# ------------------------------------------------------------------ a tool failure is no catch
def _fake_tool(folder: Path, name: str, body: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / name
    f.write_text("#!/bin/sh\n" + body + "\n")
    f.chmod(0o755)
    return f


def test_netgen_crash_is_no_catch(built, tmp_path, monkeypatch):
    """netgen dying before its result: the undamaged cell must not count as 'caught'."""
    _fake_tool(tmp_path / "bin", "netgen", "echo 'Segmentation fault' >&2; exit 139")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    caught, detail = CHECKS["LVS"](built["sec_celem_1"], "sec_celem_1", tmp_path)
    print(detail)
    assert not caught


def test_drc_other_rule_is_no_catch(built, tmp_path, monkeypatch):
    """A DRC run that reports only a rule the damage did not plant does not count."""
    from secells.tech import pdk
    fake = _fake_tool(tmp_path / "bin", "fake_run_drc", r"""
for a in "$@"; do case "$a" in --run_dir=*) d="${a#--run_dir=}";; esac; done
printf '<report-database><items><item><category>OffGrid.Metal1</category></item></items></report-database>' > "$d/x.lyrdb"
exit 1""")
    monkeypatch.setattr(pdk, "PYTHON_EXE", str(fake))
    caught, detail = CHECKS["DRC"](built["sec_celem_1"], "sec_celem_1", tmp_path)
    print(detail)
    assert not caught and "OffGrid.Metal1" in detail


def test_ngspice_crash_is_no_catch(built, tmp_path, monkeypatch):
    """ngspice giving no measurement at all: unmeasurable samples are not a functional catch."""
    _fake_tool(tmp_path / "bin", "ngspice", "exit 0")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    caught, detail = CHECKS["function"](built["sec_celem_1"], "sec_celem_1", tmp_path)
    print(detail)
    assert not caught


def test_only_contact_removed_is_the_gates_only_one(tmp_path):
    """A gate with two poly contacts comes first: the damage must skip it (removing one of two
    contacts cuts nothing) and take the gate with one contact."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("t")
    L = lambda ld: ly.layer(*ld)
    c.shapes(L(damage.ACTIV)).insert(kdb.Box(0, 0, 3000, 1000))
    for x in (500, 2000):                                    # two gates
        c.shapes(L(damage.GATPOLY)).insert(kdb.Box(x, -500, x + 130, 2500))
        c.shapes(L(damage.GATPOLY)).insert(kdb.Box(x - 100, 1500, x + 230, 2500))
    two = [kdb.Box(420, 1600, 580, 1760), kdb.Box(420, 2200, 580, 2360)]   # first gate: two contacts
    one = kdb.Box(1920, 1900, 2080, 2060)                                     # second gate: one
    for b in two + [one]:
        c.shapes(L(damage.CONT)).insert(b)
        c.shapes(L(damage.METAL1)).insert(b.enlarged(60, 60))
    src = tmp_path / "t.gds"
    ly.write(str(src))
    bad = damage.remove_only_contact(src, "t", tmp_path / "bad.gds")
    ly2 = kdb.Layout()
    ly2.read(str(bad))
    left = {(s.bbox().left, s.bbox().bottom) for s in ly2.cell("t").shapes(ly2.layer(*damage.CONT)).each()}
    assert left == {(b.left, b.bottom) for b in two}


def test_inner_node_cut_is_internal(tmp_path):
    """The first Via1 sits on a pin's net: the damage must not cut there but at the internal node."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("t")
    L = lambda ld: ly.layer(*ld)
    for x, pin in ((0, "A"), (2000, None)):
        c.shapes(L(damage.METAL1)).insert(kdb.Box(x, 0, x + 400, 2000))
        c.shapes(L(damage.METAL2)).insert(kdb.Box(x, 1500, x + 1400, 1900))
        c.shapes(L(damage.METAL1)).insert(kdb.Box(x + 1000, 0, x + 1400, 2000))
        for vx in (x + 100, x + 1100):
            c.shapes(L(damage.VIA1)).insert(kdb.Box(vx, 1600, vx + 190, 1790))
        if pin:
            c.shapes(L(damage.M1_PIN)).insert(kdb.Box(x, 0, x + 400, 1000))
            c.shapes(L(damage.M1_TEXT)).insert(kdb.Text(pin, kdb.Trans(x + 200, 500)))
    src = tmp_path / "t.gds"
    ly.write(str(src))
    bad = damage.cut_inner_node(src, "t", tmp_path / "bad.gds")
    ly2 = kdb.Layout()
    ly2.read(str(bad))
    vias = sorted(s.bbox().left for s in ly2.cell("t").shapes(ly2.layer(*damage.VIA1)).each())
    assert vias == [100, 1100, 3100]          # the pin net's vias stay; the internal node lost one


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


@pytest.mark.parametrize("cell", cells.characterized() + ["sg13g2_inv_1", "sg13g2_dlhq_1"])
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


def test_resim_reads_no_pin_capacitance_from_the_liberty(monkeypatch):
    """The re-simulated arc takes its input capacitance from the netlist (the driver's waveform
    into the extracted gates), never from the Liberty under test: reading any pin attribute of
    the Liberty is an error here, and the check still runs and agrees."""
    from secells.tech import libread

    def refuse(*a, **k):
        raise AssertionError(f"resim read a pin attribute from the Liberty under test: {a[1:]}")
    monkeypatch.setattr(libread, "pin_attr", refuse)
    c = resim.check(CELLS[0], "typ", lib=_liberty_case(CELLS[0]))
    print(c)
    assert c.ok()
