"""Composition of the lab cells into the capstone flip-flops (issue 14).

The flip-flops are built from the Lab 1-4 layouts themselves: each part is a cell's
layout (the Cell of rectangles its layout.py returns) with its row frame taken off,
flattened into the flip-flop, translated and, in the second row, mirrored about the
shared middle rail.  Parts are packed left to right by their drawn geometry, one or
two rows (a double-height cell: VSS - VDD - VSS, the upper row mirrored so both rows
share the VDD rail and the NWell in the middle).  The frame (rails, ties, NWell, pSD)
is drawn once over the whole cell.

Nets between parts are routed over them: a vertical Metal2 stub from a Via1 on the
part's Metal1 pin (or from a Metal2 pad inside the part) to one horizontal Metal3
track per net, with a Via2 there.  Stubs keep Mn.b from every other Metal2, Via1s
V1.b from every other Via1; the tracks are the tech LEF's horizontal grid.  The
router is greedy (nets in the given order, each on the first track that is clear)
and raises if a net finds none.

Two parts are drawn here rather than taken from a cell:

* `latch_core`: sec_tglat_1 without its two clock inverters (same columns, sizes and
  wiring; the clock phases come in on Metal2 pads: `on` makes the latch transparent
  when high = tglat's gp, `off` = tglat's gn).
* `clock_buffer`: one clock inverter pair CLK -> cn -> c shared by all latches.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from secells.draw.layout import CNT, Cell, Rect, frame, via1
from secells.tech.rules import R
from secells.draw.stick import Diff, Gate, place
from secells.tech.template import snap, snap_up, template
from secells.draw.router import END, M2S, M2W, V, V1S, Router, _dist, _NoTrack, _Shape

T = template()
H = T.row_height

FRAME_LAYERS = ("psubdiff", "nsubdiff", "psc", "nsc", "nwell")


@dataclass
class Part:
    """A part: rectangles in its own coordinates (origin at its row's lower left, no frame),
    its pins (Metal1 rectangles) and Metal2 terminals (points on Metal2 inside the part)."""
    name: str
    rects: list[Rect]
    pins: dict[str, Rect]
    m2pins: dict[str, tuple[float, float]] = field(default_factory=dict)
    m2nets: dict[int, str] = field(default_factory=dict)   # id(rect) -> pin it belongs to (Metal2)
    width: float = 0.0                                     # the cell's own width (for its end margins)

    def extent(self, layers) -> tuple[float, float] | None:
        rs = [r for r in self.rects if r.layer in layers]
        if not rs:
            return None
        return min(r.x1 for r in rs), max(r.x2 for r in rs)


def from_cell(cell: Cell) -> Part:
    """A lab cell as a part: its layout minus the row frame (drawn once for the whole FF)."""
    ref = Cell(cell.name, sites=cell.sites)
    frame(ref)
    frame_rects = list(ref.rects)
    rects = []
    for r in cell.rects:
        if r in frame_rects:
            frame_rects.remove(r)
            continue
        rects.append(r)
    pins = {p.name: p.rect for p in cell.pins if p.use == "signal"}
    return Part(cell.name, rects, pins, width=cell.width)


# ---------------------------------------------------------------- parts drawn here
L_ROW, M_ROW, H_ROW, H2_ROW = 1.36, 1.76, 2.12, 2.18    # sec_tglat_1's band rows
VIA = 0.48


# The storage gate X -> XB of a latch core: an inverter, or with an asynchronous reset (issue 16) a
# NAND2 with the active-low `rst` (XB forced high: Q = 0) or a NOR2 with the active-high `rst` (XB
# forced low: Q = 1).  Widths: the nMOS of a NAND stack <= 0.66 keeps X's contact row (L_ROW) clear of
# its Activ, the pMOS of a NOR stack <= 0.90 keeps I5's contact (H_ROW) clear.
RESET_GATES = {
    "nand": dict(wn=0.66, wp=0.74, mid=("", "XB"), end=("XB", "VDD"), dx=-0.115),
    "nor": dict(wn=0.50, wp=0.90, mid=("XB", ""), end=("VSS", "XB"), dx=0.115),
}
IN_ROW = 1.47     # sec_celem_1's input row: the reset gate's contact, below H_ROW's XB wire
Q_SP = 0.37       # I6's gate contact to the Q wall: contact Metal1 half 0.08 + M1.b 0.18 + wall half 0.11


TG_PAIR = [
    Gate("on", "off", 0.50, 0.64, pcn=(0, L_ROW), pcp=(0, H_ROW)),   # TG1
    Diff("X", "X", sp=VIA),
    Gate("off", "on", 0.42, 0.42, pcp=(0, H2_ROW)),                  # TG2
]


def _tg_pair_gates(c: Cell, x: list[float]) -> tuple[dict[int, str], dict[str, tuple[float, float]]]:
    """The gates of sec_tglat_1's two transmission gates (TG_PAIR at columns 1-3 around X): `off`,
    TG1's pMOS gate, bent down under X in poly into TG2's nMOS gate; `on`, TG1's nMOS gate and
    TG2's pMOS gate joined in Metal2 (as in sec_tglat_1).  Returns the Metal2 rects (id -> `on` /
    `off`) and the two terminals' points."""
    m2 = {}
    n0 = len(c.rects)
    via1(c, x[1], H_ROW, m1_pad=True)
    for r in c.rects[n0:]:
        if r.layer == "metal2":
            m2[id(r)] = "off"
    c.wire([(x[1], H_ROW), (x[1], M_ROW), (x[3], M_ROW), (x[3], 1.0)], width=0.13, layer="poly")
    c.add("poly", x[1] - 0.15, M_ROW - 0.065, x[1] + 0.15, H_ROW)
    n0 = len(c.rects)
    via1(c, x[1], L_ROW, m1_pad=True)
    via1(c, x[3], H2_ROW, m1_pad=True)
    xm = (x[1] + x[3]) / 2
    c.wire([(x[1], L_ROW), (xm, L_ROW), (xm, H2_ROW), (x[3], H2_ROW)], width=0.20, layer="metal2")
    for r in c.rects[n0:]:
        if r.layer == "metal2":
            m2[id(r)] = "on"
    return m2, {"off": (x[1], H_ROW), "on": (x[3], H2_ROW)}


def latch_core(reset: str | None = None) -> Part:
    """sec_tglat_1 (Lab 1) from its data input on: TG1, TG2, I5, I4, I6, as drawn there.

    D =TG1(n:on, p:off)= X =TG2(n:off, p:on)= F;  X -I4-> XB;  XB -I5-> F;  XB -I6-> Q

    reset = "nand" | "nor": I4 becomes a NAND2 / NOR2 of X and the Metal2 terminal `rst`
    (RESET_GATES); everything from D to I5 is drawn as without it."""
    c = Cell("latch_core", sites=32)
    items = [
        Diff("D", "D", sp=VIA, track=True),                              # 0
        *TG_PAIR,                                                        # 1 TG1, 2 X, 3 TG2
        Diff("F", "F", sp=VIA),                                          # 4
        Gate("XB", "XB", 0.42, 0.42, pc=(0.10, H_ROW)),                  # 5 I5
        Diff("VSS", "VDD"),                                              # 6
    ]
    if reset is None:
        items += [Gate("X", "X", 0.50, 0.74, pc=(-0.115, L_ROW)),        # 7 I4
                  Diff("XB", "XB")]                                      # 8
    else:
        g = RESET_GATES[reset]
        items += [Gate("X", "X", g["wn"], g["wp"], pc=(-0.115, L_ROW)),  # 7 I4 (X input)
                  Diff(*g["mid"]),                                       # 8 stack middle / XB
                  Gate("rst", "rst", g["wn"], g["wp"], pc=(g["dx"], IN_ROW)),   # 9 reset input
                  Diff(*g["end"])]                                       # 10 XB / rail
    i6 = len(items) + 1
    items += [Diff("VSS", "VDD"),                                        # I6's rails
              Gate("XB", "XB", 0.66, 0.90, pc=(0, H_ROW)),               # I6
              Diff("Q", "Q", sp=Q_SP if reset else 0.0, track=True)]
    s = place(c, items, x0=0.48)
    x = s.x
    for i in (2, 4) if reset else (2, 4, 8):
        s.wall(c, i, 0.16)
    m2, m2pins = _tg_pair_gates(c, x)
    # X to the I4 gate in Metal2 below the band
    n0 = len(c.rects)
    y_x = 0.84
    via1(c, x[2], y_x)
    via1(c, x[7] - 0.12, L_ROW, m1_pad=True)
    c.wire([(x[2], y_x), (x[7] - 0.12, y_x), (x[7] - 0.12, L_ROW)], width=0.20, layer="metal2")
    for r in c.rects[n0:]:
        if r.layer == "metal2":
            m2[id(r)] = "X"
    # XB to the I5 and I6 gates
    c.wire([(x[5] + 0.10, H_ROW), (x[i6], H_ROW)])
    if reset:
        # the stack's two XB contacts (the mid column's on one side, the end column's on the
        # other) reach the XB wire; the reset gate's contact carries a Via1 and its Metal2 pad
        for i in (8, 10):
            side = "n" if s.strap.get((i, "n")) and items[i].n == "XB" else "p"
            st = s.strap[(i, side)]
            c.add("metal1", st.x1, min(st.y1, H_ROW), st.x2, max(st.y2, H_ROW))
        xr = x[9] + RESET_GATES[reset]["dx"]
        n0 = len(c.rects)
        via1(c, xr, IN_ROW, m1_pad=True)
        for r in c.rects[n0:]:
            if r.layer == "metal2":
                m2[id(r)] = "rst"
        m2pins["rst"] = (xr, IN_ROW)
    d = s.wall(c, 0, 0.22)
    q = s.wall(c, i6 + 1, 0.22)
    width = T.site_width * math.ceil((s.right + R["Act.b"] / 2) / T.site_width - 1e-9)
    return Part("latch_core", c.rects, {"D": d, "Q": q}, m2pins=m2pins, m2nets=m2, width=width)


def tg_mux() -> Part:
    """A transmission-gate 2:1 multiplexer, sec_tglat_1's two transmission gates (TG_PAIR) with
    their far sides as inputs: X = D while `on` is high (`off` low), X = S while `off` is high.
    Pins D, S (on Metal2 tracks) and X are Metal1 walls; `on` and `off` are Metal2 terminals."""
    c = Cell("tg_mux", sites=16)
    items = [Diff("D", "D", sp=VIA, track=True), *TG_PAIR, Diff("S", "S", sp=VIA, track=True)]
    s = place(c, items, x0=0.48)
    m2, m2pins = _tg_pair_gates(c, s.x)
    pins = {k: s.wall(c, i, 0.22) for k, i in (("D", 0), ("X", 2), ("S", 4))}
    width = T.site_width * math.ceil((s.right + R["Act.b"] / 2) / T.site_width - 1e-9)
    return Part("tg_mux", c.rects, pins, m2pins=m2pins, m2nets=m2, width=width)


def clock_buffer(wn: float = 0.74, wp: float = 1.12) -> Part:
    """CLK -I1-> cn -I2-> c, one clock inverter pair for all latches (sizes: see the cells' READMEs).

    VSS/VDD | I1 (CLK) | cn || VSS/VDD | I2 (cn) | c, with a diffusion break after cn: the gate
    contacts sit on the band row of sec_celem_1's inputs (1.47), between the wider devices, and
    cn reaches I2's gate over the second rail column."""
    c = Cell("clock_buffer", sites=16)
    row = 1.47
    items = [
        Diff("VSS", "VDD", sp=0.38),                                # 0
        Gate("CLK", "CLK", wn, wp, pc=(0, row)),                    # 1 I1
        Diff("cn", "cn", sp=0.40),                                  # 2
        Diff("VSS", "VDD", sp=0.38),                                # 3
        Gate("cn", "cn", wn, wp, pc=(0, row)),                      # 4 I2
        Diff("c", "c", sp=0.39),                                    # 5
    ]
    probe = place(Cell("probe", sites=16), items, x0=0.0)
    x0_min = CNT / 2 + R["Cnt.c"] + R["Act.b"] / 2 + 0.03   # as secells.draw.delayline
    x1 = T.m2_pitch * math.ceil((x0_min + probe.x[1]) / T.m2_pitch - 1e-9)
    s = place(c, items, x0=x1 - probe.x[1])
    x = s.x
    cn = s.wall(c, 2, 0.22)
    ck = s.wall(c, 5, 0.22)
    c.wire([(x[2], row), (x[4], row)])
    bar = c.add("metal1", x[1] - 0.105, 1.115, x[1] + 0.105, 1.825)
    width = T.site_width * math.ceil((s.right + R["Act.b"] / 2 + 0.03) / T.site_width - 1e-9)
    return Part("clock_buffer", c.rects, {"CLK": bar, "cn": cn, "c": ck}, width=width)


# ---------------------------------------------------------------- placement
# spacing between neighbouring parts, by layer pairs (conservative: x-extents only)
_SPACE = [
    (("ndiff", "pdiff"), ("ndiff", "pdiff"), R["Act.b"]),
    (("poly",), ("poly",), R["Gat.b"]),
    (("poly",), ("ndiff", "pdiff"), R["Gat.d"]),
    (("ndiff", "pdiff"), ("poly",), R["Gat.d"]),
    (("ndc", "pdc", "pc"), ("ndc", "pdc", "pc"), R["Cnt.b"]),
    (("metal1",), ("metal1",), R["M1.b"]),
    (("metal2",), ("metal2",), R["Mn.b"]),
    (("via1",), ("via1",), R["V1.b"]),
]


@dataclass
class Inst:
    name: str
    part: Part
    conn: dict[str, str]          # part pin -> net of the flip-flop
    row: int = 0
    x: float = 0.0
    track_pins: tuple = ()        # pins that must land on a Metal2 track (the cell's own pins)

    def y(self, v: float) -> float:
        return v if self.row == 0 else snap(2 * H - v)

    def rect(self, r: Rect) -> Rect:
        if self.row == 0:
            return Rect(r.layer, r.x1 + self.x, r.y1, r.x2 + self.x, r.y2)
        return Rect(r.layer, r.x1 + self.x, 2 * H - r.y2, r.x2 + self.x, 2 * H - r.y1)


def _gap(a: Part, b: Part) -> float:
    """Smallest distance from a's origin to b's origin that keeps every spacing above between
    any rectangle of a and any of b (Euclidean, as the deck measures)."""
    need = 0.0
    for la, lb, sp in _SPACE:
        ra = [r for r in a.rects if r.layer in la]
        rb = [r for r in b.rects if r.layer in lb]
        # only a's right-most and b's left-most shapes can bind
        if not ra or not rb:
            continue
        amax = max(r.x2 for r in ra)
        bmin = min(r.x1 for r in rb)
        ra = [r for r in ra if r.x2 > amax - 3.0]
        rb = [r for r in rb if r.x1 < bmin + 3.0]
        for p in ra:
            for q in rb:
                dy = max(0.0, q.y1 - p.y2, p.y1 - q.y2)
                if dy >= sp:
                    continue
                need = max(need, p.x2 - q.x1 + math.sqrt(sp * sp - dy * dy))
    return snap_up(need)


def place_rows(rows: list[list[Inst]], shift: tuple = ()) -> float:
    """Pack each row left to right, row r starting shift[r] to the right; return the cell width (whole sites)."""
    right = 0.0
    for r, row in enumerate(rows):
        prev = None
        for inst in row:
            x = (shift[r] if r < len(shift) else 0.0) if prev is None else prev.x + _gap(prev.part, inst.part)
            for p in inst.track_pins:       # the cell's own pins sit on Metal2 tracks
                r = inst.part.pins[p]
                xc = (r.x1 + r.x2) / 2 + x
                x += T.m2_pitch * math.ceil(xc / T.m2_pitch - 1e-9) - xc
            inst.x = snap(x)
            prev = inst
        right = max(right, prev.x + prev.part.width)
    return T.site_width * math.ceil(right / T.site_width - 1e-9)


# ---------------------------------------------------------------- the composed cell
def double_frame(cell: Cell) -> None:
    """Two rows, the upper one mirrored: VSS (y=0), VDD (y=H, shared), VSS (y=2H); one NWell."""
    W, Ht = cell.width, cell.height
    for yc, layer, cut in ((0.0, "psubdiff", "psc"), (H, "nsubdiff", "nsc"), (Ht, "psubdiff", "psc")):
        cell.add(layer, 0, yc - T.tie_half, W, yc + T.tie_half)
        for x in T.tie_cut_centres(W):
            cell.add(cut, x - CNT / 2, yc - CNT / 2, x + CNT / 2, yc + CNT / 2)
    vss0 = cell.add("metal1", 0, -T.rail_half, W, T.rail_half)
    vdd = cell.add("metal1", 0, H - T.rail_half, W, H + T.rail_half)
    vss1 = cell.add("metal1", 0, Ht - T.rail_half, W, Ht + T.rail_half)
    cell.add("nwell", -T.nwell_overhang, T.nwell_bottom, W + T.nwell_overhang, Ht - T.nwell_bottom)
    cell.pin("VDD", "inout", vdd, use="power")
    cell.pin("VSS", "inout", vss0, use="ground")
    cell.pin("VSS", "inout", vss1, use="ground")


def compose(name: str, rows: list[list[Inst]], nets: list[str], pins: dict[str, tuple[str, str, str]],
            prefer: dict[str, float] | None = None, shift: tuple = ()) -> Cell:
    """Place `rows` (1 or 2), route `nets` in this order, label `pins`.

    pins: cell pin -> (direction, instance name, part pin) whose Metal1 carries the label.
    """
    width = place_rows(rows, shift)
    nrows = len(rows)
    cell = Cell(name, sites=int(round(width / T.site_width)), rows=nrows)
    if nrows == 1:
        frame(cell)
    else:
        double_frame(cell)
    insts = {i.name: i for row in rows for i in row}
    rt = Router(cell.width, cell.height)
    for inst in insts.values():
        for r in inst.part.rects:
            pr = inst.rect(r)
            cell.rects.append(pr)
            if r.layer == "metal2":
                local = inst.part.m2nets.get(id(r))
                net = inst.conn.get(local, f"{inst.name}.{local}") if local else f"{inst.name}.#"
                rt.m2.append(_Shape(pr, net))
            elif r.layer == "via1":
                rt.v1.append(_Shape(pr, f"{inst.name}.#"))
            elif r.layer == "metal3":
                rt.m3.append(_Shape(pr, f"{inst.name}.#"))
            elif r.layer == "via2":
                rt.v2.append(_Shape(pr, f"{inst.name}.#"))
    # terminals of every net
    terms: dict[str, list] = {n: [] for n in nets}
    for inst in insts.values():
        for pin, net in inst.conn.items():
            if net not in terms:
                continue
            if pin in inst.part.m2pins:
                px, py = inst.part.m2pins[pin]
                terms[net].append(("m2", snap(px + inst.x), inst.y(py)))
            else:
                r = inst.rect(inst.part.pins[pin])
                lo, hi = r.y1 + V / 2 + R["V1.c1"], r.y2 - V / 2 - R["V1.c1"]
                terms[net].append(("m1", snap((r.x1 + r.x2) / 2), snap_up(lo), snap(hi)))
    # keep other nets' Metal2 off the cell's own pins: a Via1 column along each pin stays free
    for pin, (direction, iname, ppin) in pins.items():
        inst = insts[iname]
        r = inst.rect(inst.part.pins[ppin])
        xc = snap((r.x1 + r.x2) / 2)
        lo, hi = r.y1 + V / 2 + R["V1.c1"], r.y2 - V / 2 - R["V1.c1"]
        net = inst.conn.get(ppin, pin)
        rt.m2.append(_Shape(Rect("metal2", xc - M2W / 2, lo - END, xc + M2W / 2, hi + END), net))
    rt = _search(rt, list(nets), terms, prefer or {})
    # a Metal2 strap joins the two VSS rails (one net inside the cell), where the routing left room
    if nrows == 2:
        _vss_strap(cell, rt)
    cell.rects += rt.out
    for pin, (direction, iname, ppin) in pins.items():
        cell.pin(pin, direction, insts[iname].rect(insts[iname].part.pins[ppin]))
    return cell


def _search(rt: Router, nets: list[str], terms: dict, prefer: dict, branch: int = 4,
            budget: int = 150) -> Router:
    """Every net on one Metal3 track: depth-first with backtracking, the most constrained net
    (fewest feasible tracks) next, each net on one of its `branch` best tracks."""
    left = [budget]

    def opts(n):
        out = []
        for o in rt.options(n, terms[n], prefer.get(n)):
            out.append(o)
            if len(out) >= branch:
                break
        return out

    def dfs(todo: list[str]) -> bool:
        if not todo:
            return True
        left[0] -= 1
        if left[0] <= 0:
            return False
        cands = {n: opts(n) for n in todo}
        n = min(todo, key=lambda m: (len(cands[m]), todo.index(m)))
        for t, m3, got, v2s in cands[n]:
            token = rt._commit(n, m3, got, v2s)
            if dfs([m for m in todo if m != n]):
                return True
            rt.undo(token)
        return False

    if not dfs(list(nets)):
        raise _NoTrack(nets[0], f"no routing of nets {nets} found ({budget - left[0]} tries)")
    return rt


def _vss_strap(cell: Cell, rt: Router) -> None:
    """A Metal2 strap inside the cell from one VSS rail to the other, at the first x clear of all
    other Metal2 and Metal1: a Via1 just inside each rail, on a Metal1 tab grown out of the rail."""
    W, Ht = cell.width, cell.height
    yv = snap_up(M2S / 2 + END)                        # Via1 centre: its Metal2 pad keeps Mn.b/2 from the edge
    tab_top = snap_up(yv + V / 2 + R["V1.c1"])         # Metal1 tab from the rail over the via
    m1 = [r for r in cell.rects if r.layer == "metal1"]
    for k in range(int(W / 0.005)):
        x = snap(M2S / 2 + M2W / 2 + k * 0.005)
        if x + M2W / 2 + M2S / 2 > W:
            break
        st = Rect("metal2", x - M2W / 2, yv - END, x + M2W / 2, Ht - yv + END)
        if not rt.clear(rt.m2, st, "VSS", M2S):
            continue
        hw = V / 2 + R["V1.c"]
        tabs = [Rect("metal1", x - hw, 0, x + hw, tab_top), Rect("metal1", x - hw, Ht - tab_top, x + hw, Ht)]
        # other Metal1 near a tab (the rails and anything touching them are VSS)
        if any(_dist(t, r) < R["M1.b"] - 1e-6 for t in tabs for r in m1 if r.w < W - 1e-6):  # all but the rails
            continue
        vias = [Rect("via1", x - V / 2, y - V / 2, x + V / 2, y + V / 2) for y in (yv, Ht - yv)]
        if not all(rt.clear(rt.v1, v, "\0", V1S) for v in vias):
            continue
        rt.m2.append(_Shape(st, "VSS"))
        rt.out += [st] + tabs
        for v in vias:
            rt.v1.append(_Shape(v, "VSS"))
            rt._via_pads(v, via=1)
        return
    raise _NoTrack("VSS", f"{cell.name}: no room for the VSS strap")
