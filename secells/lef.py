"""LEF abstracts of our cells, derived from their GDS (so they work on any submission).

Layers (GDS layer/datatype): prBoundary 189/4, Metal1 8/0, Metal1 pin 8/2, Metal1 text 8/25,
Via1 19/0, Metal2 10/0, Activ 1/0, GatPoly 5/0, Cont 6/0.

A pin is the label on 8/25, the 8/2 pin shape under it and every merged Metal1 polygon
touching that shape.  Antenna areas come from a flood over the pin's net:
Metal1 <-> Via1 <-> Metal2, Metal1 -> Cont -> GatPoly (gate = GatPoly & Activ)
and Metal1 -> Cont -> diffusion (Activ - GatPoly pieces).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import pdk
from .rules import core_site

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"
LIB_LEF = ROOT / "lib" / "secells.lef"

L_BOUNDARY = (189, 4)
L_M1, L_M1PIN, L_M1TXT = (8, 0), (8, 2), (8, 25)
L_V1, L_M2 = (19, 0), (10, 0)
L_V2, L_M3 = (29, 0), (30, 0)
L_ACTIV, L_POLY, L_CONT = (1, 0), (5, 0), (6, 0)

POWER = {"VDD": "POWER", "VSS": "GROUND"}


def _f(v: float) -> str:
    s = f"{v:.3f}"
    return "0.000" if s == "-0.000" else s


# ---------------------------------------------------------------- reading the GDS
@dataclass
class CellGeom:
    name: str
    dbu: float
    width: float
    height: float
    layers: dict[tuple[int, int], kdb.Region]
    labels: list[tuple[str, kdb.Point]]

    def region(self, ld: tuple[int, int]) -> kdb.Region:
        return self.layers.get(ld, kdb.Region()).dup()


def read_cell(gds: str | Path, top: str | None = None) -> CellGeom:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise KeyError(f"cell {top} not in {gds}")
    layers: dict[tuple[int, int], kdb.Region] = {}
    labels: list[tuple[str, kdb.Point]] = []
    for ld in (L_BOUNDARY, L_M1, L_M1PIN, L_V1, L_M2, L_V2, L_M3, L_ACTIV, L_POLY, L_CONT, L_M1TXT):
        li = ly.find_layer(*ld)
        if li is None:
            continue
        if ld == L_M1TXT:
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    t = s.text.transformed(it.trans())
                    labels.append((t.string, kdb.Point(t.x, t.y)))
                it.next()
        else:
            r = kdb.Region(cell.begin_shapes_rec(li))
            r.merge()
            layers[ld] = r
    if L_BOUNDARY in layers and not layers[L_BOUNDARY].is_empty():
        bb = layers[L_BOUNDARY].bbox()
    else:
        bb = cell.bbox()
    width = round(bb.right * ly.dbu, 3)
    # one row, or a whole number of rows (double-height cells)
    rows = max(1, round(bb.top * ly.dbu / core_site()[1])) if L_BOUNDARY in layers else 1
    height = round(rows * core_site()[1], 3)
    return CellGeom(cell.name, ly.dbu, width, height, layers, sorted(labels, key=lambda t: t[0]))


def pin_metal(g: CellGeom) -> dict[str, kdb.Region]:
    """Pin name -> merged Metal1 polygons touching the pin's 8/2 shape (or its label)."""
    m1 = g.region(L_M1)
    pinshapes = g.region(L_M1PIN)
    out: dict[str, kdb.Region] = {}
    for name, pt in g.labels:
        probe = kdb.Region(kdb.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        shapes = pinshapes.interacting(probe)
        if shapes.is_empty():
            shapes = probe
        metal = m1.interacting(shapes)
        if name in out:
            metal = (out[name] + metal).merged()
        out[name] = metal
    return out


def net_of(g: CellGeom, seed_m1: kdb.Region) -> tuple[kdb.Region, kdb.Region]:
    """Flood Metal1/Via1/Metal2 from a Metal1 seed: (net Metal1, net Metal2)."""
    m1_all, m2_all, v1 = g.region(L_M1), g.region(L_M2), g.region(L_V1)
    m1 = m1_all.interacting(seed_m1)
    m2 = kdb.Region()
    while True:
        vias = v1.interacting(m1) + v1.interacting(m2)
        m2n = m2_all.interacting(vias)
        m1n = m1_all.interacting(vias) + m1
        m1n.merge()
        m2n.merge()
        if m1n.count() == m1.count() and m2n.count() == m2.count():
            return m1n, m2n
        m1, m2 = m1n, m2n


def antenna(g: CellGeom, pin_m1: kdb.Region) -> tuple[float, float]:
    """(gate area, diffusion area) in um^2 connected to a pin's net."""
    m1, _ = net_of(g, pin_m1)
    cont = g.region(L_CONT).interacting(m1)
    poly, activ = g.region(L_POLY), g.region(L_ACTIV)
    gate = (poly.interacting(cont) & activ)
    diff = (activ - poly).interacting(cont)
    a = g.dbu * g.dbu
    return gate.area() * a, diff.area() * a


def rects(region: kdb.Region, dbu: float) -> list[tuple[float, float, float, float]]:
    """A Manhattan region as sorted rectangles (horizontal slabs, merged vertically where equal)."""
    out = set()
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            out.add((round(b.left * dbu, 3), round(b.bottom * dbu, 3),
                     round(b.right * dbu, 3), round(b.top * dbu, 3)))
    return sorted(out)


# ---------------------------------------------------------------- LEF writing
def macro(cell: str, directions: dict[str, str], gds: str | Path | None = None) -> str:
    gds = Path(gds) if gds else GDS_DIR / f"{cell}.gds"
    g = read_cell(gds, cell)
    pins = pin_metal(g)
    missing = [p for p in directions if p not in pins]
    if missing:
        raise ValueError(f"{cell}: pins {missing} have no label on 8/25 in {gds}")
    d = g.dbu
    L = [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
         f"  SIZE {_f(g.width)} BY {_f(g.height)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    used = kdb.Region()
    signal = sorted(p for p in pins if p not in POWER)
    for p in signal:
        dirn = directions.get(p)
        if dirn is None:
            raise ValueError(f"{cell}: pin {p} has no direction")
        gate, diff = antenna(g, pins[p])
        L += [f"  PIN {p}", f"    DIRECTION {dirn.upper()} ;", "    USE SIGNAL ;"]
        if dirn.lower() == "input":
            if diff > 0:   # an input straight onto diffusion (transmission gate): diode-like protection
                L += [f"    ANTENNADIFFAREA {diff:.4f} LAYER Metal1 ;"]
            L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
        else:
            L += [f"    ANTENNADIFFAREA {diff:.4f} LAYER Metal1 ;"]
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        RECT {' '.join(_f(v) for v in r)} ;" for r in rects(pins[p], d)]
        L += ["    END", f"  END {p}"]
        used += pins[p]
    for p in sorted(q for q in pins if q in POWER):
        L += [f"  PIN {p}", "    DIRECTION INOUT ;", f"    USE {POWER[p]} ;", "    SHAPE ABUTMENT ;",
              "    PORT", "      LAYER Metal1 ;"]
        L += [f"        RECT {' '.join(_f(v) for v in r)} ;" for r in rects(pins[p], d)]
        L += ["    END", f"  END {p}"]
        used += pins[p]
    obs_m1 = g.region(L_M1) - used
    obs = [("Metal1", obs_m1), ("Via1", g.region(L_V1)), ("Metal2", g.region(L_M2)),
           ("Via2", g.region(L_V2)), ("Metal3", g.region(L_M3))]
    if any(not r.is_empty() for _, r in obs):
        L.append("  OBS")
        for lname, r in obs:
            if r.is_empty():
                continue
            L.append(f"    LAYER {lname} ;")
            L += [f"      RECT {' '.join(_f(v) for v in b)} ;" for b in rects(r, d)]
        L.append("  END")
    L.append(f"END {cell}")
    return "\n".join(L) + "\n"


def write_lef(cells: dict[str, dict[str, str]], out_path: str | Path = LIB_LEF,
              gds_dir: str | Path | None = None) -> Path:
    """Library LEF. No SITE definition: CoreSite comes from the kit's sg13g2_stdcell.lef."""
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    parts = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for name in sorted(cells):
        gds = Path(gds_dir) / f"{name}.gds" if gds_dir else None
        parts.append(macro(name, cells[name], gds))
    parts.append("END LIBRARY")
    out.write_text("\n".join(parts) + "\n")
    return out


def cell_size(cell: str, lef_path: str | Path = LIB_LEF) -> tuple[float, float]:
    text = Path(lef_path).read_text()
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not m:
        raise KeyError(f"{cell} not in {lef_path}")
    return float(m.group(1)), float(m.group(2))


# ---------------------------------------------------------------- LEF reading / checks
def parse_pins(lef_path: str | Path, cell: str) -> dict[str, list[tuple[float, float, float, float]]]:
    """Pin name -> its Metal1 RECTs in a macro of a LEF file (the kit's or ours)."""
    text = Path(lef_path).read_text()
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise KeyError(f"{cell} not in {lef_path}")
    out: dict[str, list] = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", m.group(1), re.M | re.S):
        rs, layer = [], None
        for line in pm.group(2).splitlines():
            lm = re.match(r"\s*LAYER\s+(\S+)", line)
            if lm:
                layer = lm.group(1)
            rm = re.match(r"\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", line)
            if rm and layer == "Metal1":
                rs.append(tuple(float(v) for v in rm.groups()))
        out[pm.group(1)] = rs
    return out


def rects_region(rs, dbu: float) -> kdb.Region:
    r = kdb.Region()
    for x1, y1, x2, y2 in rs:
        r.insert(kdb.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
    return r


def lef_mismatches(lef_path: str | Path, cell: str, gds: str | Path) -> list[str]:
    """Problems: a LEF pin RECT not lying on the GDS Metal1 of that pin's net, or a pin missing."""
    g = read_cell(gds, cell)
    gds_pins = pin_metal(g)
    bad = []
    for name, rs in parse_pins(lef_path, cell).items():
        if name not in gds_pins:
            bad.append(f"{name}: no such pin label in {gds}")
            continue
        net_m1, _ = net_of(g, gds_pins[name])
        for r in rs:
            off = rects_region([r], g.dbu) - net_m1
            if not off.is_empty():
                bad.append(f"{name}: RECT {r} not on its Metal1 ({off.area() * g.dbu ** 2:.4f} um2 off)")
    return bad


def lef_matches_layout(lef_path: str | Path, cell: str, gds: str | Path) -> bool:
    return not lef_mismatches(lef_path, cell, gds)


# ---------------------------------------------------------------- OpenROAD
def openroad_reads(lef: str | Path, masters: list[str] | None = None,
                   timeout: float = 120) -> tuple[bool, str]:
    """Read kit tech LEF, kit cell LEF and `lef` in OpenROAD and list the masters of `lef`."""
    exe = shutil.which("openroad")
    if not exe:
        return False, "openroad not found"
    lef = Path(lef).resolve()
    tcl = f"""
read_lef {{{pdk.TECH_LEF}}}
read_lef {{{pdk.KIT_LEF}}}
read_lef {{{lef}}}
foreach lib [[ord::get_db] getLibs] {{
  if {{[$lib getName] ne "{lef.stem}"}} continue
  foreach m [$lib getMasters] {{
    puts "MASTER [$m getName] [ord::dbu_to_microns [$m getWidth]] [ord::dbu_to_microns [$m getHeight]] site=[[$m getSite] getName] pins=[llength [$m getMTerms]]"
  }}
}}
"""
    with tempfile.TemporaryDirectory() as d:
        script = Path(d) / "read.tcl"
        script.write_text(tcl)
        p = subprocess.run([exe, "-exit", "-no_init", "-no_splash", str(script)], cwd=d,
                           capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    listed = set(re.findall(r"^MASTER (\S+)", log, re.M))
    if masters is None:
        masters = re.findall(r"^MACRO\s+(\S+)", lef.read_text(), re.M)
    # ODB only warns on many LEF faults (unknown layer, bad site...): a warning fails the check too.
    ok = (p.returncode == 0 and "[ERROR" not in log and "[WARNING" not in log and "Error:" not in log
          and set(masters) <= listed and bool(listed))
    return ok, log
