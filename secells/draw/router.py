"""The over-the-cell router of the composed flip-flops: a vertical Metal2 stub from a Via1 on a part's
Metal1 pin (or from a Metal2 pad inside the part) to one horizontal Metal3 track per net, with a Via2
there.  Stubs keep Mn.b from every other Metal2, Via1s V1.b from every other Via1; the tracks are the
tech LEF's horizontal grid."""
from __future__ import annotations

import math
from dataclasses import dataclass

from secells.draw.layout import Rect
from secells.tech.rules import R
from secells.tech.template import snap, snap_up, template

T = template()
H = T.row_height

# Routing geometry, all from the rules
V = R["V1.a"]                               # Via1 / Via2 cut (Vn.a is the same)
M2W = max(R["Mn.a"], V + 2 * R["Mn.c"])     # stub width
M2S, M3S = R["Mn.b"], R["Mn.b"]
V1S = R["V1.b"]
END = V / 2 + R["Mn.c1"]                    # pad half-length past a via centre (Mn.c1 / Vn.c1)
MIN_LEN = snap_up(R["Mn.d"] / M2W)          # shortest stub / M3 segment with the minimum area


def _dist(a: Rect, b: Rect) -> float:
    dx = max(0.0, b.x1 - a.x2, a.x1 - b.x2)
    dy = max(0.0, b.y1 - a.y2, a.y1 - b.y2)
    return math.hypot(dx, dy)


@dataclass
class _Shape:
    rect: Rect
    net: str


class _Shapes:
    """Shapes bucketed by x (1 um buckets): a clearance check looks at the neighbourhood only."""

    def __init__(self):
        self.buckets: dict[int, list[_Shape]] = {}

    def append(self, s: _Shape) -> None:
        for b in range(int(math.floor(s.rect.x1)), int(math.floor(s.rect.x2)) + 1):
            self.buckets.setdefault(b, []).append(s)

    def remove(self, s: _Shape) -> None:
        for b in range(int(math.floor(s.rect.x1)), int(math.floor(s.rect.x2)) + 1):
            self.buckets[b].remove(s)

    def near(self, r: Rect, margin: float):
        seen = set()
        for b in range(int(math.floor(r.x1 - margin)), int(math.floor(r.x2 + margin)) + 1):
            for s in self.buckets.get(b, ()):
                if id(s) not in seen:
                    seen.add(id(s))
                    yield s


class _NoTrack(RuntimeError):
    def __init__(self, net, msg):
        super().__init__(msg)
        self.net = net


class Router:
    def __init__(self, width: float, height: float):
        self.W, self.H = width, height
        self.m2, self.v1, self.m3, self.v2 = _Shapes(), _Shapes(), _Shapes(), _Shapes()
        self.out: list[Rect] = []
        self.tracks = [round(j * T.m1_pitch + T.m1_offset, 4)
                       for j in range(1, int(round(height / T.m1_pitch)))]

    def clear(self, shapes, rect: Rect, net: str, space: float) -> bool:
        return all(s.net == net or _dist(s.rect, rect) >= space - 1e-6 for s in shapes.near(rect, space))

    def inside(self, r: Rect, margin: float) -> bool:
        return r.x1 >= margin - 1e-9 and r.x2 <= self.W - margin + 1e-9 and \
            r.y1 >= margin - 1e-9 and r.y2 <= self.H - margin + 1e-9

    def _stubs(self, x: float, ya: float, yb: float) -> list[Rect]:
        """The Metal2 from a pin's via (or pad) at ya to the track at yb; a short one is grown to
        the Mn.d minimum area, evenly or to one side."""
        lo, hi = min(ya, yb) - END, max(ya, yb) + END
        if hi - lo >= MIN_LEN:
            return [Rect("metal2", x - M2W / 2, snap(lo), x + M2W / 2, snap_up(hi))]
        grow = MIN_LEN - (hi - lo)
        return [Rect("metal2", x - M2W / 2, snap(lo - a), x + M2W / 2, snap_up(hi + grow - a))
                for a in (grow / 2, 0.0, grow)]

    def _terminal(self, net, term, t):
        """Where a terminal reaches track t: (via1 rect or None, stub rect) or None.
        The Via1 may sit right under the Via2 (stacked vias: the kit's deck has no rule against them)."""
        kind, x = term[0], term[1]
        if kind == "m2":
            for st in self._stubs(x, term[2], t):
                if self._ok_stub(net, st):
                    return None, st
            return None
        lo, hi = term[2], term[3]
        cands = sorted({min(max(t, lo), hi), lo, hi,
                        *[lo + k * 0.05 for k in range(int((hi - lo) / 0.05) + 1)]},
                       key=lambda yv: abs(yv - t))
        for yv in cands:
            if yv < lo - 1e-9 or yv > hi + 1e-9:
                continue
            yv = snap(yv)
            v1 = Rect("via1", x - V / 2, yv - V / 2, x + V / 2, yv + V / 2)
            if not self.clear(self.v1, v1, "\0", V1S):
                continue
            for st in self._stubs(x, yv, t):
                if self._ok_stub(net, st):
                    return v1, st
        return None

    def _ok_stub(self, net, st: Rect) -> bool:
        return self.inside(st, M2S / 2) and self.clear(self.m2, st, net, M2S)

    def options(self, net: str, terms: list, prefer: float | None = None):
        """Feasible ways to route one net, best first: (track, Metal3, [(terminal, (via1, stub))], via2s).
        terms: ("m1", x, ylo, yhi) a Via1 centre range on a Metal1 pin, or ("m2", x, y) a Metal2 pad."""
        xs = [t[1] for t in terms]
        ys = [t[2] if t[0] == "m2" else (t[2] + t[3]) / 2 for t in terms]
        yc = prefer if prefer is not None else sum(ys) / len(ys)
        for t in sorted(self.tracks, key=lambda t: abs(t - yc)):
            x1, x2 = min(xs) - END, max(xs) + END
            if x2 - x1 < MIN_LEN:
                g = (MIN_LEN - (x2 - x1)) / 2
                x1, x2 = x1 - g, x2 + g
            m3 = Rect("metal3", snap(x1), t - M2W / 2, snap_up(x2), t + M2W / 2)
            if not self.inside(m3, M3S / 2) or not self.clear(self.m3, m3, net, M3S):
                continue
            got = []
            for term in terms:
                r = self._terminal(net, term, t)
                if r is None:
                    break
                got.append((term, r))
            else:
                v2s, bridges, merged = self._merge(got, t)
                if not all(self.clear(self.v2, v, "\0", V1S) for v in v2s):
                    continue
                if not all(self.clear(self.m2, b, net, M2S) for b in bridges):
                    continue
                if not self._self_clear(got, v2s, merged):
                    continue
                yield t, m3, got, v2s + bridges

    def route(self, net: str, terms: list, prefer: float | None = None) -> float:
        """Route one net on its first feasible track."""
        for t, m3, got, v2s in self.options(net, terms, prefer):
            self._commit(net, m3, got, v2s)
            return t
        raise _NoTrack(net, f"no track for net {net} (terminals {terms})")

    def _merge(self, got, t):
        """Via2s on the track, one per stub; two stubs of the net closer than Mn.b share one Via2
        and are bridged in Metal2 across the track (no notch, no Via2 pair below V2.b)."""
        order = sorted(range(len(got)), key=lambda i: got[i][0][1])
        v2s, bridges, merged = [], [], set()
        last = None
        for i in order:
            x = got[i][0][1]
            st = got[i][1][1]
            if last is not None and x - last[0] < M2W + M2S - 1e-6:
                a = got[last[1]][1][1]
                bridges.append(Rect("metal2", min(a.x1, st.x1), t - END, max(a.x2, st.x2), t + END))
                merged.add(frozenset((last[1], i)))
                continue
            v2s.append(Rect("via2", x - V / 2, t - V / 2, x + V / 2, t + V / 2))
            last = (x, i)
        return v2s, bridges, merged

    def _self_clear(self, got, v2s, merged=()) -> bool:
        """The terminals of one net among themselves: vias apart, stubs apart (or on one x, or bridged)."""
        def apart(rs, space, keys=None):
            for i, a in enumerate(rs):
                for j in range(i + 1, len(rs)):
                    b = rs[j]
                    if keys is not None and frozenset((keys[i], keys[j])) in merged:
                        continue
                    if _dist(a, b) < space - 1e-6 and abs(a.x1 - b.x1) > 1e-6:
                        return False
            return True
        vias = [v for _, (v, _) in got if v is not None]
        stubs = [st for _, (_, st) in got]
        return apart(vias, V1S) and apart(v2s, V1S) and apart(stubs, M2S, list(range(len(got))))

    def _commit(self, net, m3, got, v2s):
        """Add one net's routing; returns what undo() needs to take it out again."""
        n_out, added = len(self.out), []

        def add(where, rect):
            sh = _Shape(rect, net)
            where.append(sh)
            added.append((where, sh))
        add(self.m3, m3)
        self.out.append(m3)
        for v in v2s:
            if v.layer == "metal2":      # a bridge between two close stubs of the net
                add(self.m2, v)
                self.out.append(v)
                continue
            add(self.v2, v)
            self._via_pads(v, via=2)
        for term, (v1, st) in got:
            add(self.m2, st)
            self.out.append(st)
            if v1 is not None:
                add(self.v1, v1)
                self._via_pads(v1, via=1)
        return n_out, added

    def undo(self, token) -> None:
        n_out, added = token
        del self.out[n_out:]
        for where, sh in added:
            where.remove(sh)

    def _via_pads(self, v: Rect, via: int):
        x, y = (v.x1 + v.x2) / 2, (v.y1 + v.y2) / 2
        a = V / 2 + R["Mn.c"]       # Magic's via area (see secells.draw.layout.via1)
        self.out.append(Rect("via1" if via == 1 else "via2", x - a, y - a, x + a, y + a))
        if via == 1:   # Metal1 pad inside the pin (V1.c / V1.c1)
            self.out.append(Rect("metal1", x - V / 2 - R["V1.c"], y - V / 2 - R["V1.c1"],
                                 x + V / 2 + R["V1.c"], y + V / 2 + R["V1.c1"]))
