"""Verilog specify numbers from our typical Liberty.

Each cell's hand-written Verilog model keeps its specify *paths*; only their numbers are
written here: a path's (rise, fall) delay is the Liberty cell_rise/cell_fall at the datasheet's
typical point (0.174 ns, 0.039 pF); $setuphold and $width take the constraint tables' point
nearest both slews 0.516 ns (the middle of the 3-point grid; a flip-flop's 2-point grid: 2.5 ns),
the worst of rise and fall; $recovery and $removal likewise from the recovery/removal tables of the
data (reset) pin against the clock.  A specify path with no Liberty arc
behind it is an error: the model and the Liberty must name the same arcs.

    python -m secells.views.specify [--check] [cell ...]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from secells.paths import CELLS_DIR, LIB_DIR
from secells.char.settings import CONSTRAINT_INDEX, DATASHEET_LOAD, DATASHEET_SLEW
from secells.tech.libread import _s, read, value_at

TYP_LIB = LIB_DIR / "secells_typ_1p20V_25C.lib"

# (A => Y) = (r, f);   (posedge GATE => (Q +: D)) = (r, f);   (A *> YN) = (r, f);
_PATH = re.compile(r"^(?P<lead>\s*\((?:(?:posedge|negedge)\s+)?(?P<src>\w+)\s*[*=]>\s*\(?\s*(?P<dst>\w+)"
                   r"[^=]*\)\s*=\s*)\((?P<nums>[^)]*)\);", re.M)
_SETUPHOLD = re.compile(r"^(?P<lead>\s*\$setuphold\(\s*(?P<edge>posedge|negedge)\s+(?P<ref>\w+)\s*,\s*"
                        r"(?P<data>\w+)\s*,\s*)(?P<nums>[^)]*)\);", re.M)
# $recovery(posedge RESET_B, posedge CLK, r);  $removal(posedge RESET_B, posedge CLK, r);
_RECREM = re.compile(r"^(?P<lead>\s*\$(?P<check>recovery|removal)\(\s*(?:posedge|negedge)\s+(?P<data>\w+)\s*,\s*"
                     r"(?:posedge|negedge)\s+(?P<ref>\w+)\s*,\s*)(?P<nums>[^)]*)\);", re.M)
_WIDTH = re.compile(r"^(?P<lead>\s*\$width\(\s*(?P<edge>posedge|negedge)\s+(?P<pin>\w+)\s*,\s*)"
                    r"(?P<nums>[^)]*)\);", re.M)


CONSTRAINT_MIDDLE = CONSTRAINT_INDEX[len(CONSTRAINT_INDEX) // 2]    # 0.51636 ns


class SpecifyError(Exception):
    pass


def _ns(x: float) -> str:
    return f"{x:.3f}"


def _timings(lib, cell: str, pin: str):
    c = lib.get_group("cell", cell)
    if c is None:
        raise SpecifyError(f"{TYP_LIB}: no cell {cell}")
    p = c.get_group("pin", pin)
    if p is None:
        raise SpecifyError(f"{TYP_LIB}: cell {cell} has no pin {pin}")
    return p.get_groups("timing")


def _nearest(g, k: str, x: float) -> int:
    """The index point of table g's index k nearest x on a log scale."""
    idx = np.array(g.get_array(k), dtype=float).ravel()
    return int(np.argmin(np.abs(np.log(idx / x))))


def _worst(groups, names, point=None) -> float | None:
    """The worst value of the named tables at `point` (slew, load), or, for constraint tables, at
    the index point nearest CONSTRAINT_MIDDLE on each axis (the kit's 3-point grid: its middle)."""
    vals = []
    for t in groups:
        for n in names:
            for g in t.get_groups(n):
                a = np.array(g.get_array("values"), dtype=float)
                if point is not None:
                    vals.append(value_at(g, *point))
                elif g["index_2"] is None:     # a 1-D table (min pulse width)
                    vals.append(float(a.ravel()[_nearest(g, "index_1", CONSTRAINT_MIDDLE)]))
                else:
                    vals.append(float(a[_nearest(g, "index_1", CONSTRAINT_MIDDLE),
                                        _nearest(g, "index_2", CONSTRAINT_MIDDLE)]))
    return max(vals) if vals else None


def numbers(cell: str, text: str, lib) -> str:
    """`text` (the model) with every specify number taken from `lib`."""
    from secells.draw.cells import info
    # a complement input (A_N) with no Liberty arc of its own switches with its true pin (A)
    complements = info(cell).meta.get("liberty", {}).get("complements", {})

    def delay(m):
        def arcs(src):
            return [t for t in _timings(lib, cell, m["dst"]) if _s(t["related_pin"]) == src
                    and not (_s(t["timing_type"]) or "combinational").startswith(("setup", "hold", "min_pulse"))]
        ts = arcs(m["src"]) or arcs(complements.get(m["src"], m["src"]))
        rise = _worst(ts, ["cell_rise"], (DATASHEET_SLEW, DATASHEET_LOAD))
        fall = _worst(ts, ["cell_fall"], (DATASHEET_SLEW, DATASHEET_LOAD))
        if ts and all(_s(t["timing_type"]) in ("clear", "preset") for t in ts):
            # an asynchronous clear (preset) has only its falling (rising) edge: both numbers
            rise, fall = (fall, fall) if rise is None else (rise, rise)
        if rise is None or fall is None:
            raise SpecifyError(f"{cell}: specify path {m['src']} -> {m['dst']} has no Liberty arc in {TYP_LIB}")
        return f"{m['lead']}({_ns(rise)}, {_ns(fall)});"

    def setuphold(m):
        ts = [t for t in _timings(lib, cell, m["data"]) if _s(t["related_pin"]) == m["ref"]]
        su = _worst([t for t in ts if _s(t["timing_type"]).startswith("setup")], ["rise_constraint", "fall_constraint"])
        ho = _worst([t for t in ts if _s(t["timing_type"]).startswith("hold")], ["rise_constraint", "fall_constraint"])
        if su is None or ho is None:
            raise SpecifyError(f"{cell}: $setuphold {m['ref']}/{m['data']} has no Liberty setup/hold in {TYP_LIB}")
        return f"{m['lead']}{_ns(su)}, {_ns(ho)});"

    def recrem(m):
        ts = [t for t in _timings(lib, cell, m["data"]) if _s(t["related_pin"]) == m["ref"]
              and _s(t["timing_type"]).startswith(m["check"])]
        v = _worst(ts, ["rise_constraint", "fall_constraint"])
        if v is None:
            raise SpecifyError(f"{cell}: ${m['check']} {m['data']}/{m['ref']} has no Liberty {m['check']} in {TYP_LIB}")
        return f"{m['lead']}{_ns(v)});"

    def width(m):
        ts = [t for t in _timings(lib, cell, m["pin"]) if _s(t["timing_type"]) == "min_pulse_width"]
        key = "rise_constraint" if m["edge"] == "posedge" else "fall_constraint"
        w = _worst(ts, [key])
        if w is None:
            raise SpecifyError(f"{cell}: $width {m['edge']} {m['pin']} has no Liberty min_pulse_width in {TYP_LIB}")
        return f"{m['lead']}{_ns(w)});"

    head, sep, rest = text.partition("specify")
    if not sep:
        raise SpecifyError(f"{cell}: the Verilog model has no specify block")
    body, sep2, tail = rest.partition("endspecify")
    body = _PATH.sub(delay, body)
    body = _SETUPHOLD.sub(setuphold, body)
    body = _RECREM.sub(recrem, body)
    body = _WIDTH.sub(width, body)
    return head + sep + body + sep2 + tail


def model(cell: str) -> Path:
    return CELLS_DIR / cell / f"{cell}.v"


def update(cells: list[str], check: bool = False, lib_path: Path = TYP_LIB) -> list[str]:
    """Rewrite (or with check, compare) each model; returns the cells whose model differs."""
    lib = read(lib_path)
    stale = []
    for cell in cells:
        path = model(cell)
        old = path.read_text()
        new = numbers(cell, old, lib)
        if new != old:
            stale.append(cell)
            if not check:
                path.write_text(new)
    return stale


def main(argv=None) -> int:
    from secells.draw.cells import names
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--check", action="store_true", help="only report models whose numbers are stale")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        stale = update(a.cells or names(), check=a.check)
    except SpecifyError as e:
        print(f"specify: {e}", file=sys.stderr)
        return 1
    for c in stale:
        print(f"{'stale' if a.check else 'updated'}: {model(c)}")
    return 1 if a.check and stale else 0


if __name__ == "__main__":
    sys.exit(main())
