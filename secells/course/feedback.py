"""What a student reads when a part fails: netgen's LVS report and a functional mismatch in words."""
from __future__ import annotations

import re
from pathlib import Path

from secells.draw import cells


def first_function_mismatch(cell: str, bad: list) -> str:
    vecs = cells.info(cell).meta["test"]["vectors"]
    m = bad[0]
    ins = " ".join(f"{k}={v}" for k, v in vecs[m.step].items())
    got = {"m": "in between (neither 0 nor 1)", "?": "not measurable"}.get(m.spice, m.spice)
    return f"step {m.step} ({ins}): {m.pin} should be {m.model}, the extracted cell gives {got}"


_TERM = {"1|3": "source/drain", "2": "gate", "4": "bulk", "1": "drain", "3": "source"}


def _fanout(lines: list[str]) -> str:
    out = []
    for l in lines:
        m = re.match(r"\s*sg13_lv_(n|p)mos/\(?([\d|]+)\)?\s*=\s*(\d+)", l)
        if m:
            out.append(f"{m.group(3)} {m.group(1)}MOS {_TERM.get(m.group(2), m.group(2))}")
    return ", ".join(out) or "nothing"


def lvs_words(report: Path) -> list[str]:
    """netgen's report in words: counts that differ, the first net that differs, pins that differ."""
    if not Path(report).exists():
        return []
    text = Path(report).read_text(errors="replace")
    out = []
    for what in ("devices", "nets"):
        m = re.search(rf"Number of {what}: (\d+) \*\*Mismatch\*\*\s*\|Number of {what}: (\d+)", text)
        if m:
            hint = {"nets": " (a net is cut in two, or two nets are shorted)",
                    "devices": " (a transistor is missing, extra, or merged)"}[what]
            out.append(f"the layout has {m.group(1)} {what}, the schematic {m.group(2)}{hint}")
    block = re.search(r"(?:NET|DEVICE) mismatches:.*?\n-{20,}\n(.*?)\n-{20,}", text, re.S)
    if block:
        first = re.split(r"\n\s*\|?\s*\n", block.group(1).strip("\n"))[0].splitlines()
        col = text.index("|Circuit 2") - text.rindex("\n", 0, text.index("|Circuit 2")) - 1
        left = [l[:col] for l in first]
        right = [l[col + 1:] for l in first]
        ln, rn = (v[0].strip().removeprefix("Net: ") for v in (left, right))
        out.append(f"first net that differs: layout {ln or '(none)'} reaches {_fanout(left[1:])}; "
                   f"schematic {rn or '(none)'} reaches {_fanout(right[1:])}")
    for m in re.finditer(r"^(.*?)\s*\|(.*?)\*\*Mismatch\*\*", text, re.M):
        if not m.group(1).startswith("Number of"):
            out.append(f"pin mismatch: the layout's pin {m.group(1).strip()} stands where the "
                       f"schematic has pin {m.group(2).strip()}")
            break
    if "Property errors were found" in text:
        m = re.search(r"^(.*(?:width|length|[wl] ).*(?:circuit|vs).*)$", text, re.M | re.I)
        out.append("a device has the wrong size" + (f": {m.group(1).strip()[:120]}" if m else ""))
    return out[:4]
