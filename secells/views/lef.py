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
from pathlib import Path

import klayout.db as kdb

from secells.tech import pdk
from secells.check import geometry
from secells.check.geometry import POWER, antenna, net_of, pin_metal, read_cell, rects, rects_region
from secells.paths import gds_path
from secells.tech.lefread import LIB_LEF, parse_pins


def _f(v: float) -> str:
    s = f"{v:.3f}"
    return "0.000" if s == "-0.000" else s


# ---------------------------------------------------------------- LEF writing
def macro(cell: str, directions: dict[str, str], gds: str | Path | None = None) -> str:
    gds = Path(gds) if gds else gds_path(cell)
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
    obs_m1 = g.region(geometry.L_M1) - used
    obs = [("Metal1", obs_m1), ("Via1", g.region(geometry.L_V1)), ("Metal2", g.region(geometry.L_M2)),
           ("Via2", g.region(geometry.L_V2)), ("Metal3", g.region(geometry.L_M3))]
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
