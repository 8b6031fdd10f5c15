"""Delay elements (Lab 3): a chain of n inverters, n even, input A, output X = A.

One generator for sec_dly6_1, sec_dly8_1 and sec_dly10_1.  The inverters are
drawn in pairs sharing their rail contact (stick order, left to right):

    m  | in  | VSS/VDD | m  | o        then a diffusion break, the next pair
       ^ stage 2k        ^ stage 2k+1

    pair 0:   m is a Metal1 wall; A is a vertical pin bar on the first gate
              (poly contact at L_ROW), m reaches the second gate at H_ROW.
    pair k>0: the previous pair's o (a wall) comes in at M_ROW, over the m
              column, to the first gate's contact; m is not a wall: its nMOS
              strap runs along L_ROW and its pMOS strap along H_ROW to a
              Metal1 spine on the second gate (contact at M_ROW).
    last o:   the X pin, a wide wall on a Metal2 track.

Sizing (reasoning in reports/tau.md): the inner stages use a longer channel
(L = 0.30 um) at contact-limited width (0.30 um).  An inverter's delay grows
roughly with L^2 (drive ~ 1/L, gate load ~ L) while its column pitch grows only
by L, so per site the 0.30 um stages give 1.8x the delay of minimum-length
ones (extracted, typ: 112 vs 51 ps per inner stage; sec_dly10_1 21 vs 19
sites); the comparison is in reports/tau.md.  The first
stage is short-channel and minimum width (small input capacitance, the input
slew does not matter much); the last one has the kit inv_1 sizes so X has a
sharp edge into a latch.
"""
from __future__ import annotations

import math

from secells.draw.layout import Cell, frame
from secells.draw.stick import Diff, Gate, place
from secells.tech.template import template

T = template()
L_ROW, M_ROW, H_ROW = 1.36, 1.76, 2.16   # band rows (0.40 apart: pad-to-wire M1.b)

W_MIN = 0.30                 # contact-limited width: Cnt.a + 2 Cnt.c
L_SHORT, L_LONG = 0.13, 0.30
LAST = (0.74, 1.12)          # last stage wn, wp (kit inv_1)
PIN_BAR = (1.115, 1.825)     # A pin: covers the on-grid y = 1.26 and 1.68 with Via1 enclosure
WALL, PIN_WALL = 0.16, 0.22
SP_WALL = 0.37               # centre distance gate contact/pin bar <-> a wall (0.08 + M1.b + 0.11)


def stage_sizes(n: int) -> list[tuple[float, float, float]]:
    """(wn, wp, l) per stage, input first."""
    out = []
    for i in range(n):
        if i == 0:
            out.append((W_MIN, W_MIN, L_SHORT))
        elif i == n - 1:
            out.append((*LAST, L_SHORT))
        else:
            out.append((W_MIN, W_MIN, L_LONG))
    return out


def _items(n: int) -> list:
    sizes = stage_sizes(n)
    nets = ["A"] + [f"n{i}" for i in range(1, n)] + ["X"]
    items = []
    for k in range(n // 2):
        a, m, o = nets[2 * k], nets[2 * k + 1], nets[2 * k + 2]
        (wn1, wp1, l1), (wn2, wp2, l2) = sizes[2 * k], sizes[2 * k + 1]
        items += [
            Diff(m, m, sp=SP_WALL if k == 0 else 0.0),
            Gate(a, a, wn1, wp1, l1, l1, pc=(0, L_ROW if k == 0 else M_ROW)),
            Diff("VSS", "VDD"),
            Gate(m, m, wn2, wp2, l2, l2, pc=(0, M_ROW)),
            Diff(o, o, sp=SP_WALL, track=(k == n // 2 - 1)),
        ]
    return items


def build_delay(name: str, n: int) -> Cell:
    if n < 2 or n % 2:
        raise ValueError(f"{name}: a delay element needs an even number of stages, got {n}")
    items = _items(n)
    # place once to find where the first gate lands, then shift it onto a Metal2 track
    probe = place(Cell(name, sites=64), items, x0=0.0)
    x1 = probe.x[1]
    x0_min = 0.15 + 0.105 + 0.03          # Activ end-cap past the cut, half Act.b to the edge
    x1_track = T.m2_pitch * math.ceil((x0_min + x1) / T.m2_pitch - 1e-9)
    x0 = x1_track - x1
    # the X wall snaps to a track inside place(); the width follows from where it lands
    probe = place(Cell(name, sites=64), items, x0=x0)
    right = probe.x[-1] + 0.15 + 0.105
    sites = math.ceil(right / T.site_width - 1e-9)

    c = Cell(name, sites=sites)
    frame(c)
    s = place(c, items, x0=x0)
    x = s.x
    assert abs(x[1] - x1_track) < 1e-6, (x[1], x1_track)

    def wall(i, width=WALL):
        return s.wall(c, i, width)

    for k in range(n // 2):
        b = 5 * k
        xm, xin, x2, xo = x[b], x[b + 1], x[b + 3], x[b + 4]
        # spine on the second gate, through its contact at M_ROW
        c.wire([(x2, L_ROW), (x2, H_ROW)])
        if k == 0:
            wall(b)
            c.wire([(xm, H_ROW), (x2, H_ROW)])
            c.pin("A", "input", c.add("metal1", xin - PIN_WALL / 2, PIN_BAR[0],
                                      xin + PIN_WALL / 2, PIN_BAR[1]))
        else:
            nn, pp = s.strap[(b, "n")], s.strap[(b, "p")]
            c.wire([(xm, nn.y2 - 0.08), (xm, L_ROW), (x2, L_ROW)])
            c.wire([(xm, pp.y1 + 0.08), (xm, H_ROW), (x2, H_ROW)])
            c.wire([(x[b - 1], M_ROW), (xin, M_ROW)])        # previous pair's output in
        if k == n // 2 - 1:
            c.pin("X", "output", wall(b + 4, PIN_WALL))
        else:
            wall(b + 4)
    return c
