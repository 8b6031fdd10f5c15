"""Transistor columns: a row of gates and diffusions shared by the nMOS and pMOS halves.

A cell's devices are written as a left-to-right sequence of `Diff` and `Gate`
items, like a stick diagram.  `place` spaces them by the contact and poly rules,
draws Activ, poly, contacts and their Metal1 straps, ties source straps marked
VSS/VDD to the rails, and returns where everything landed so the cell's own
code can wire the rest in Metal1.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from secells.draw.layout import CNT, L_MIN, Cell, Rect, diff_contact, poly_contact
from secells.tech.rules import R
from secells.tech.template import snap, template

T = template()
SIDES = ("n", "p")


@dataclass
class Diff:
    """A source/drain column. n/p: net name (contacted), "" (shared, no contact) or None (none)."""
    n: str | None = None
    p: str | None = None
    sp: float = 0.0          # minimum centre distance to the neighbouring gates (room for vias)
    track: bool = False      # push this column onto the next Metal2 track (pins)


@dataclass
class Gate:
    """A poly column. n/p: the gate net of the nMOS / pMOS here (None: no device on that side).

    Equal nets make one straight poly through both halves with one contact at `pc`
    = (dx, y); different nets split the poly, each half with its own contact
    `pcn` / `pcp`.  A contact position of None leaves that poly uncontacted
    (it is then joined to another gate by `joins`)."""
    n: str | None
    p: str | None
    wn: float = 0.0
    wp: float = 0.0
    ln: float = L_MIN
    lp: float = L_MIN
    pc: tuple[float, float] | None = None
    pcn: tuple[float, float] | None = None
    pcp: tuple[float, float] | None = None
    lift: float = 0.0        # nMOS Activ raised by this much (room for poly under it)


@dataclass
class Placed:
    x: list[float] = field(default_factory=list)
    strap: dict = field(default_factory=dict)    # (i, side) -> Metal1 Rect of a diff contact
    pcm1: dict = field(default_factory=dict)     # (i, side) -> Metal1 Rect of a gate contact
    right: float = 0.0                           # right-most drawn Activ edge

    def wall(self, cell: Cell, i: int, width: float = CNT) -> Rect:
        """Metal1 joining the nMOS and pMOS contacts of column i straight through the band
        (an output node, or a pin bar when `width` lets a Via1 land on it)."""
        n, p = self.strap[(i, "n")], self.strap[(i, "p")]
        return cell.add("metal1", self.x[i] - width / 2, n.y1, self.x[i] + width / 2, p.y2)


def _half_len(item, side) -> float:
    if isinstance(item, Gate):
        return (item.ln if side == "n" else item.lp) / 2
    return 0.0


def _pitch(a, b) -> float:
    """Centre distance between neighbouring items a, b."""
    if isinstance(a, Diff) and isinstance(b, Diff):          # diffusion break
        return CNT + 2 * R["Cnt.c"] + R["Act.b"]
    if isinstance(a, Gate) and isinstance(b, Gate):
        raise ValueError("two gates need a Diff between them")
    g, d = (a, b) if isinstance(a, Gate) else (b, a)
    need = [d.sp]
    for side in SIDES:
        net = getattr(d, side)
        hl = _half_len(g, side)
        if net:      # contacted: Cnt.f from the cut to the gate
            need.append(hl + R["Cnt.f"] + CNT / 2)
        else:        # shared or none: poly space Gat.b, half on each side
            need.append(hl + R["Gat.b"] / 2)
    return max(need)


def place(cell: Cell, items: list, x0: float) -> Placed:
    """Draw `items` with the first item's centre at x0 (a contacted Diff first)."""
    out = Placed()
    x = x0
    for k, item in enumerate(items):
        if k:
            x += _pitch(items[k - 1], item)
        if isinstance(item, Diff) and item.track:
            x = T.m2_offset + T.m2_pitch * -(-round((x - T.m2_offset) / T.m2_pitch, 6) // 1)
        out.x.append(snap(x))
    for side in SIDES:
        _draw_side(cell, items, out, side)
    return out


def _width(g: Gate, side: str) -> float:
    return g.wn if side == "n" else g.wp


def _active_span(side: str, w: float, lift: float = 0.0) -> tuple[float, float]:
    # nMOS Activ sits on the VSS side, pMOS on the VDD side, leaving the middle for wiring.
    if side == "n":
        return T.n_active_bottom + lift, T.n_active_bottom + lift + w
    return T.p_active_top - w, T.p_active_top


def _span(g: Gate, side: str) -> tuple[float, float]:
    return _active_span(side, _width(g, side), g.lift if side == "n" else 0.0)


def _draw_side(cell: Cell, items: list, out: Placed, side: str) -> None:
    layer = "ndiff" if side == "n" else "pdiff"
    for i, item in enumerate(items):
        x = out.x[i]
        if isinstance(item, Gate):
            if getattr(item, side) is None:
                continue
            y1, y2 = _span(item, side)
            # Activ of this device reaches to the centres of its neighbours.
            # Activ reaches over a contacted neighbour's cut (Cnt.c past it), so a
            # change of width sits beyond the cut and keeps Act.c from this gate.
            def reach(j: int, k: int) -> float:
                if not getattr(items[j], side):
                    return 0.0
                e = CNT / 2 + R["Cnt.c"]
                if 0 <= k < len(items) and isinstance(items[k], Gate):   # stop Gat.d short of the next gate
                    e = min(e, abs(out.x[k] - out.x[j]) - _half_len(items[k], side) - R["Gat.d"])
                return max(e, 0.0)
            xl = out.x[i - 1] - reach(i - 1, i - 2)
            xr = out.x[i + 1] + reach(i + 1, i + 2)
            cell.add(layer, xl, y1, xr, y2)
            _draw_poly(cell, item, x, side, y1, y2, out, i)
        else:
            net = getattr(item, side)
            if not net:
                continue
            nb = [items[j] for j in (i - 1, i + 1)
                  if 0 <= j < len(items) and isinstance(items[j], Gate) and getattr(items[j], side)]
            if not nb:
                raise ValueError(f"{cell.name}: contact {net} at item {i} has no device beside it")
            spans = [_span(g, side) for g in nb]
            y1, y2 = max(a for a, _ in spans), min(b for _, b in spans)   # the cut lies in every neighbour's Activ
            # ends of a diffusion run: Activ encloses the cut by Cnt.c
            e = CNT / 2 + R["Cnt.c"]
            has_left = i > 0 and isinstance(items[i - 1], Gate) and getattr(items[i - 1], side)
            has_right = i + 1 < len(items) and isinstance(items[i + 1], Gate) and getattr(items[i + 1], side)
            ya, yb = min(a for a, _ in spans), max(b for _, b in spans)
            if not has_left:
                cell.add(layer, x - e, ya, x, yb)
            if not has_right:
                cell.add(layer, x, ya, x + e, yb)
                out.right = max(out.right, x + e)
            c1, c2 = y1 + R["Cnt.c"], y2 - R["Cnt.c"]
            rail = net in ("VSS", "VDD")
            if not rail:   # keep the strap's end-cap M1.b clear of the rail
                if side == "n":
                    c1 = max(c1, T.m1_low + R["M1.c1"])
                else:
                    c2 = min(c2, T.m1_high - R["M1.c1"])
            if c2 - c1 < CNT - 1e-9:
                raise ValueError(f"{cell.name}: no room for a contact on {net} at item {i}")
            strap = diff_contact(cell, side, x, snap(c1), snap(c2))
            out.strap[(i, side)] = strap
            if rail:
                if side == "n":
                    cell.add("metal1", strap.x1, 0, strap.x2, strap.y2)
                else:
                    cell.add("metal1", strap.x1, strap.y1, strap.x2, T.row_height)


def _draw_poly(cell: Cell, g: Gate, x: float, side: str, y1: float, y2: float,
               out: Placed, i: int) -> None:
    l = g.ln if side == "n" else g.lp
    merged = g.n == g.p and g.n is not None
    if merged:
        if side == "p":
            return
        ny1, _ = _span(g, "n")
        _, py2 = _span(g, "p")
        # one straight gate; its length is the longer of the two
        cell.add("poly", x - l / 2, ny1 - R["Gat.c"], x + l / 2, py2 + R["Gat.c"])
        if g.pc is not None:
            _contact(cell, g.pc, x, l, out, (i, "n"))
            out.pcm1[(i, "p")] = out.pcm1[(i, "n")]
        return
    pc = g.pcn if side == "n" else g.pcp
    if side == "n":
        ya, yb = y1 - R["Gat.c"], (pc[1] if pc else y2 + R["Gat.c"])
        yb = max(yb, y2 + R["Gat.c"])
    else:
        ya, yb = (pc[1] if pc else y1 - R["Gat.c"]), y2 + R["Gat.c"]
        ya = min(ya, y1 - R["Gat.c"])
    cell.add("poly", x - l / 2, ya, x + l / 2, yb)
    if pc is not None:
        _contact(cell, pc, x, l, out, (i, side))


def _contact(cell: Cell, pc, x: float, l: float, out: Placed, key) -> None:
    dx, y = pc
    if abs(dx) > 1e-9:   # jog the poly over to the contact
        cell.add("poly", min(x, x + dx) - l / 2, y - l / 2, max(x, x + dx) + l / 2, y + l / 2)
    # a vertical poly from the gate to the contact row
    out.pcm1[key] = poly_contact(cell, x + dx, y)
