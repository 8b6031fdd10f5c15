"""Single-event upsets on the storage nodes of the latches (Lab 7: what the DICE interlock buys).

    python3 -m secells.char.upset      # the table of critical charges (about 2 minutes, one ngspice at a time)

The latch holds Q = 1 with GATE = 0.  A current pulse (5 ps rise, 50 ps decay) of charge q is drawn
from a struck node at 1 (a strike on an nMOS drain) or pushed into a node at 0 (a pMOS drain), on one
node or on two at once; the upset counts when Q is still wrong 1.9 ns after the strike.  Netlists are
the schematics (our hand-written CDL, the kit's spice for sg13g2_dlhq_1), devices only: no junction
areas, so the three latches are compared on the same footing.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from secells.paths import BUILD
from secells.draw import cells
from secells.netlist import cdl, spice
from secells.tech import pdk
from secells.tech.corners import CORNERS

RISE, DECAY = 5e-12, 50e-12
T_HIT, T_READ = 2e-9, 3.9e-9
# (cell, [(storage node, -1: charge drawn from a node at 1 / +1: pushed into a node at 0)])
CASES = [("sec_tglat_1", [("X", -1)]), ("sg13g2_dlhq_1", [("qint", -1)]),
         ("sec_dicelat_1", [("X1", -1)]), ("sec_dicelat_1", [("X4", +1)]),
         ("sec_dicelat_1", [("X1", -1), ("X3", -1)]), ("sec_dicelat_1", [("X1", -1), ("X2", +1)])]


def _netlist(cell: str) -> tuple[str, list[str]]:
    """The cell's schematic as a .subckt (devices only) and its port order."""
    if cell.startswith("sg13g2_"):
        m = re.search(rf"^\.subckt {cell} (.*?)$.*?^\.ends", pdk.KIT_SPICE.read_text(), re.S | re.M | re.I)
        return re.sub(r" (ad|as|pd|ps)=\S+", "", m.group(0)) + "\n", m.group(1).split()
    sub = cdl.parse(cells.info(cell).cdl)
    return cdl.to_spice(sub), list(sub.ports)


def deck(cell: str, hits: list[tuple[str, int]], q_fc: float, corner: str = "typ") -> str:
    net, ports = _netlist(cell)
    conn = {"D": "D", "GATE": "G", "Q": "Q", "VDD": "VDD", "VSS": "0"}
    peak = q_fc * 1e-15 / DECAY            # an exponential pulse's charge is peak x decay
    src = []
    for k, (node, sign) in enumerate(hits):
        a, b = ("VDD", f"x1.{node}") if sign > 0 else (f"x1.{node}", "0")
        src.append(f"IS{k} {a} {b} EXP(0 {peak:.6g} {T_HIT:g} {RISE:g} {T_HIT + RISE:g} {DECAY:g})")
    return spice.corner_header(CORNERS[corner]) + net + "\n".join([
        "VDD VDD 0 {vdd}", "VD D 0 {vdd}", "VG G 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)",
        f"X1 {' '.join(conn[p] for p in ports)} {cell}", "C1 Q 0 5f", *src,
        f".tran 2p {T_READ + 0.1e-9:g}", ".control", "run", f"meas tran qend find v(Q) at={T_READ:g}",
        ".endc", ".end", ""])


def flips(cell: str, hits: list[tuple[str, int]], q_fc: float, corner: str = "typ",
          work: Path | None = None) -> bool:
    """Does a strike of q_fc on each of `hits` leave the stored 1 flipped?"""
    tag = "_".join(n for n, _ in hits)
    r = spice.run(deck(cell, hits, q_fc, corner), Path(work or BUILD / "upset") / f"{cell}_{tag}", "upset")
    return r.measures["qend"] < CORNERS[corner].vdd / 2


def critical_charge(cell: str, hits, lo: float = 0.25, hi: float = 400.0) -> float | None:
    """The smallest charge (fC, each node) that flips the latch, by bisection; None: not even hi."""
    if not flips(cell, hits, hi):
        return None
    if flips(cell, hits, lo):
        return lo
    while hi / lo > 1.02:
        mid = (lo * hi) ** 0.5
        lo, hi = (lo, mid) if flips(cell, hits, mid) else (mid, hi)
    return hi


def main(argv=None) -> int:
    print("| cell | struck | critical charge (fC, each node) |\n|---|---|---:|")
    for cell, hits in CASES:
        q = critical_charge(cell, hits)
        what = " + ".join(f"{n} ({'1->0' if s < 0 else '0->1'})" for n, s in hits)
        print(f"| {cell} | {what} | {'none up to 400' if q is None else f'{q:.1f}'} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
