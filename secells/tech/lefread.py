"""Reading LEF text (the kit's or ours): a macro's size and its pins' Metal1 rectangles."""
from __future__ import annotations

import re
from pathlib import Path

from secells.paths import LIB_DIR

LIB_LEF = LIB_DIR / "secells.lef"


def cell_size(cell: str, lef_path: str | Path = LIB_LEF) -> tuple[float, float]:
    text = Path(lef_path).read_text()
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not m:
        raise KeyError(f"{cell} not in {lef_path}")
    return float(m.group(1)), float(m.group(2))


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
