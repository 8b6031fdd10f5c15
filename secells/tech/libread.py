"""Reading Liberty files (the kit's and ours) with liberty-parser (PyPI `liberty-parser==0.0.29`,
which reads the kit files): tables, pin attributes, leakage."""
from __future__ import annotations

from pathlib import Path

import numpy as np

_CACHE = {}


def read(path: Path):
    """Parsed library (liberty-parser Group), cached by path and mtime."""
    from liberty.parser import parse_liberty
    path = Path(path)
    key = (str(path), path.stat().st_mtime_ns)
    if key not in _CACHE:
        _CACHE[key] = parse_liberty(path.read_text())
    return _CACHE[key]


def _s(v) -> str:
    return str(v).strip('"')


def timing_table(lib, cell: str, output: str, related: str, table: str, ttype: str | None = None):
    """2-D numpy array of a delay/transition/constraint table, or None."""
    c = lib.get_group("cell", cell)
    pin = c.get_group("pin", output)
    for t in pin.get_groups("timing"):
        if _s(t["related_pin"]) != related:
            continue
        if ttype and _s(t["timing_type"] or "combinational") != ttype:
            continue
        g = t.get_groups(table)
        if g:
            return np.array(g[0].get_array("values"), dtype=float)
    return None


def power_table(lib, cell: str, output: str, related: str, table: str):
    c = lib.get_group("cell", cell)
    pin = c.get_group("pin", output)
    for t in pin.get_groups("internal_power"):
        if _s(t["related_pin"]) != related or t["when"] is not None:
            continue
        g = t.get_groups(table)
        if g:
            return np.array(g[0].get_array("values"), dtype=float)
    return None


def pin_attr(lib, cell: str, pin: str, attr: str):
    c = lib.get_group("cell", cell)
    v = c.get_group("pin", pin)[attr]
    return None if v is None else float(v)


def leakage(lib, cell: str) -> dict:
    c = lib.get_group("cell", cell)
    return {_s(g["when"]): float(g["value"]) for g in c.get_groups("leakage_power")}


def value_at(g, slew: float, load: float) -> float:
    """A 2-D table group's value at index point (slew, load), both on its own indices; a
    `scalar` table (the kit's zero power of CLK and RESET_B in sg13g2_dfrbp_1) has one value."""
    a = np.array(g.get_array("values"), dtype=float)
    if g.args and _s(g.args[0]) == "scalar":
        return float(a.ravel()[0])
    pos = []
    for k, x in (("index_1", slew), ("index_2", load)):
        idx = np.array(g.get_array(k), dtype=float).ravel()
        hit = np.flatnonzero(np.isclose(idx, x, rtol=0, atol=1e-9))
        if not hit.size:
            raise ValueError(f"table {g.args}: {x} is not on its {k} {idx.tolist()}")
        pos.append(int(hit[0]))
    return float(a[pos[0], pos[1]])


def arcs_at(lib, cell: str, slew: float, load: float) -> list[dict]:
    """Every delay arc of a cell with its delay, transition and internal energy at table point
    (slew, load); a conditional (`when`) arc is a row of its own, its condition in "when", with the
    internal power of the same condition where the library has one (else the unconditional)."""
    c = lib.get_group("cell", cell)
    out = []
    for pin in c.get_groups("pin"):
        name = _s(pin.args[0])
        for t in pin.get_groups("timing"):
            tt = _s(t["timing_type"]) or "combinational"
            if tt.startswith(("setup", "hold", "min_pulse", "recovery", "removal")):
                continue
            row = {"arc": f"{_s(t['related_pin'])}->{name} {tt}", "related": _s(t["related_pin"]), "pin": name,
                   "type": tt, "when": _s(t["when"]) if t["when"] is not None else None}
            for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                g = t.get_groups(n)
                if g:
                    row[n] = value_at(g[0], slew, load)
            # the internal power of the same condition, else the unconditional one
            ips = [ip for ip in pin.get_groups("internal_power") if _s(ip["related_pin"]) == row["related"]]
            same = [ip for ip in ips if (_s(ip["when"]) if ip["when"] is not None else None) == row["when"]]
            for ip in same or [ip for ip in ips if ip["when"] is None]:
                for n in ("rise_power", "fall_power"):
                    g = ip.get_groups(n)
                    if g and n not in row:
                        if np.array(g[0].get_array("values")).ndim == 2:
                            row[n] = value_at(g[0], slew, load)
            out.append(row)
    return out
