"""One-page datasheet per cell, generated: cells/<cell>/datasheet.md (+ <cell>.png).

    python3 -m secells.views.datasheet [--cells ...]

Function, pins, a picture of the layout, area, pin access per pin, and delay /
transition / internal power at one typical table point (slew 0.174 ns, load 0.039 pF,
typ corner), setup/hold (and a reset's recovery/removal) where they apply, each beside the kit counterpart named in the
cell's cell.toml.  Numbers come from the committed Liberty (lib/secells_typ_1p20V_25C.lib)
and the kit's typ Liberty; pin access from secells.check.pinaccess on our GDS and the kit's.
"""
from __future__ import annotations

import argparse
import tomllib
from pathlib import Path

import numpy as np

from secells.paths import CELLS_DIR
from secells.tech import pdk
from secells.char.settings import DATASHEET_LOAD, DATASHEET_SLEW
from secells.char.spec import cell_area, default_cells
from secells.tech import libread as lb
from secells.tech.corners import lib_path



def _s(v):
    return str(v).strip('"') if v is not None else ""


def render_png(cell: str, gds: Path, out: Path, width: int = 700) -> Path | None:
    try:
        import klayout.lay as lay
    except ImportError:
        return None
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    h = int(width * 0.7)
    view.save_image(str(out), width, h)
    return out


def _constraints(lib, cell, kit=False):
    c = lib.get_group("cell", cell)
    out = {}
    for pin in c.get_groups("pin"):
        for t in pin.get_groups("timing"):
            tt = _s(t["timing_type"])
            if not tt.startswith(("setup", "hold", "recovery", "removal")):
                continue
            for n in ("rise_constraint", "fall_constraint"):
                g = t.get_groups(n)
                if g:
                    out[f"{_s(pin.args[0])} {tt} {n.split('_')[0]}"] = float(np.array(g[0].get_array("values"))[0, 0])
    return out


def _pins(lib, cell):
    c = lib.get_group("cell", cell)
    out = {}
    for pin in c.get_groups("pin"):
        d = _s(pin["direction"])
        if d == "internal":
            continue
        cap = pin["capacitance"]
        out[_s(pin.args[0])] = (d, None if cap is None else float(cap))
    return out


def _fmt(v, unit="", scale=1.0, nd=3):
    return "-" if v is None else f"{v * scale:.{nd}f}{unit}"


def write(cell: str) -> Path:
    meta = tomllib.loads((CELLS_DIR / cell / "cell.toml").read_text())
    kit = meta.get("kit_counterpart")
    ours_lib = lb.read(lib_path("typ"))
    kit_lib = lb.read(pdk.KIT_LIB["typ"])
    folder = CELLS_DIR / cell
    L = [f"# {cell}", "", meta.get("description", ""), "",
         f"Kit counterpart: `{kit}`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew "
         f"{DATASHEET_SLEW} ns and load {DATASHEET_LOAD} pF; our numbers from the extracted "
         f"(Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.", ""]
    # function
    lib_spec = meta.get("liberty", {})
    fn = dict(lib_spec.get("functions", {}))
    fn.update(lib_spec.get("state_function", {}))
    L += ["## Function", ""]
    for o, f in fn.items():
        L.append(f"- `{o} = {f}`")
    for key in ("latch", "ff"):
        if key in lib_spec:
            L.append(f"- {key}: " + ", ".join(f"{k} = `{v}`" for k, v in lib_spec[key].items()))
    if "statetable" in lib_spec:
        S = lib_spec["statetable"]
        L.append(f"- statetable ({S['inputs']} : {S['internal']}): " + "; ".join(f"`{r}`" for r in S["table"]))
    if "complements" in lib_spec:
        L.append("- complement inputs: " + ", ".join(f"`{a} = !{b}`" for a, b in lib_spec["complements"].items()))
    L.append("")
    # picture
    try:
        from secells.draw.gds import cell_gds
        gds = cell_gds(cell)
        png = render_png(cell, gds, folder / f"{cell}.png")
    except Exception:  # noqa: BLE001 - the page is still useful without the picture
        png = None
    if png:
        L += [f"![layout of {cell}]({png.name})", ""]
    # area
    area = cell_area(cell)
    kit_area = cell_area(kit) if kit else None
    L += ["## Area", "", "| | ours | kit |", "|---|---|---|",
          f"| area (um2) | {area:.4f} | {_fmt(kit_area, nd=4)} |",
          f"| ratio | {area / kit_area:.2f} | 1 |" if kit_area else "", ""]
    # pins and pin access
    try:
        from secells.check import pinaccess
        acc = {k: len(v) for k, v in pinaccess.count(cell_gds(cell), cell).items()}
        kacc = {k: len(v) for k, v in pinaccess.kit_count(kit).items()} if kit else {}
    except Exception:  # noqa: BLE001
        acc, kacc = {}, {}
    pins = _pins(ours_lib, cell)
    kpins = _pins(kit_lib, kit) if kit else {}
    L += ["## Pins", "", "| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |",
          "|---|---|---|---|---|---|"]
    for p, (d, cap) in pins.items():
        kc = kpins.get(p, (None, None))[1]
        L.append(f"| {p} | {d} | {_fmt(cap, scale=1000, nd=2)} | {_fmt(kc, scale=1000, nd=2)} | "
                 f"{acc.get(p, '-')} | {kacc.get(p, '-')} |")
    L.append("")
    # timing
    L += ["## Timing and power (typ)", "",
          "| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |",
          "|---|---|---|---|---|---|---|"]
    for who, lib, c in (("ours", ours_lib, cell), ("kit", kit_lib, kit)):
        if not c:
            continue
        for r in lb.arcs_at(lib, c, DATASHEET_SLEW, DATASHEET_LOAD):
            cond = f" when `{r['when'].replace('|', chr(92) + '|')}`" if r.get("when") else ""
            L.append(f"| {who}: {r['arc']}{cond} | " + " | ".join(
                _fmt(r.get(n), scale=1000, nd=1) for n in
                ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")) + " |")
    L.append("")
    cons = _constraints(ours_lib, cell)
    if cons:
        kcons = _constraints(kit_lib, kit) if kit else {}
        recrem = any(k.split()[1].startswith(("recovery", "removal")) for k in cons)
        L += [f"## Setup and hold{', recovery and removal' if recrem else ''} (typ, both slews 0.0186 ns)",
              "", "| constraint | ours (ps) | kit (ps) |", "|---|---|---|"]
        for k, v in cons.items():
            L.append(f"| {k} | {v * 1000:.1f} | {_fmt(kcons.get(k), scale=1000, nd=1)} |")
        L.append("")
    c = ours_lib.get_group("cell", cell)
    kl = kit_lib.get_group("cell", kit)["cell_leakage_power"] if kit else None
    L += ["## Leakage (typ)", "", f"ours {float(c['cell_leakage_power']):.1f} pW, kit "
          f"{_fmt(None if kl is None else float(kl), nd=1)} pW", ""]
    out = folder / "datasheet.md"
    out.write_text("\n".join(x for x in L if x is not None) + "\n")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="write cells/<cell>/datasheet.md")
    ap.add_argument("--cells", nargs="*", default=None)
    a = ap.parse_args(argv)
    for c in a.cells or default_cells():
        print(write(c))


if __name__ == "__main__":
    main()
