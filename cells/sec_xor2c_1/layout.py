"""sec_xor2c_1: XOR with true and complement inputs (Lab 4), X = A ^ B.

    pull-down (X=0 when A==B):  series(A, B) || series(A_N, B_N)      nMOS
    pull-up   (X=1 when A!=B):  series(A, B_N) || series(A_N, B)      pMOS

One row of four straight gates, A | B | A_N | B_N, every gate shared by an
nMOS and a pMOS:

    column   0     A    2     B    4     A_N   6     B_N   8
    nMOS     VSS  ---  n1  ---   X  ---   n2  ---   VSS
    pMOS     p1   ---  VDD ---  p2  ---    X  ---    p1

The two pMOS series pairs share VDD (column 2) and X (column 6); p1 (columns 0
and 8) closes the A-B_N pair over the cell in Metal2.  X leaves the nMOS at
column 4 in a low Metal1 jog under the A_N pin and climbs a pin wall on
track 1.92 to the pMOS drain at column 6.  The nMOS straps stop low (one cut)
so that the four input pin bars fit between the nMOS and pMOS straps on the
band rows y = 1.26 and 1.68.
"""
from secells.draw.layout import Cell, frame, via1
from secells.draw.stick import Diff, Gate, place
from secells.tech.template import template

T = template()
WN, WP = 0.74, 1.12           # the kit xor2_1's output-stage widths (2-stacks both ways)
PC_ROW = 1.47                 # poly contacts of the four inputs
BAR = (1.10, 1.84)            # input pin bars: Via1 rows 1.26 and 1.68
N_TOP = 0.86                  # top of the trimmed nMOS contact cuts
X_ROW = 0.83                  # the X jog under the A_N pin
X_TOP = 2.70                  # top of the X wall (Via1 row 2.52)
X1, X3, X5, X7 = 0.525, 1.035, 1.545, 2.055   # gate columns as place() puts them (checked)
P1_ROW = 2.98                 # p1 in Metal2 over the pMOS


def _trim_n(c: Cell, s, i: int) -> None:
    """Shorten the nMOS contact column i (and its Metal1) to end at N_TOP."""
    strap = s.strap[(i, "n")]
    old = strap.y2
    xc = (strap.x1 + strap.x2) / 2
    for r in c.rects:
        if r.layer == "ndc" and abs((r.x1 + r.x2) / 2 - xc) < 1e-6:
            r.y2 = N_TOP
        elif r.layer == "metal1" and r.x1 == strap.x1 and r.x2 == strap.x2 and abs(r.y2 - old) < 1e-6:
            r.y2 = round(N_TOP + 0.05, 3)


def build() -> Cell:
    c = Cell("sec_xor2c_1", sites=6)
    frame(c)
    items = [
        Diff("VSS", "p1"),                                   # 0
        Gate("A", "A", WN, WP, pc=(0.48 - X1, PC_ROW)),      # 1 contacts centred in their pin bars
        Diff("", "VDD"),                                     # 2
        Gate("B", "B", WN, WP, pc=(0.96 - X3, PC_ROW)),      # 3
        Diff("X", ""),                                       # 4
        Gate("A_N", "A_N", WN, WP, pc=(1.44 - X5, PC_ROW)),  # 5
        Diff("", "X"),                                       # 6
        Gate("B_N", "B_N", WN, WP, pc=(2.40 - X7, PC_ROW)),  # 7 jogged right, onto track 2.40
        Diff("VSS", "p1"),                                   # 8
    ]
    s = place(c, items, x0=0.27)
    x = s.x
    assert [x[i] for i in (1, 3, 5, 7)] == [X1, X3, X5, X7], x
    # B_N's contact jog: fill the poly from the gate to the pad (no Gat.b notch)
    pad = s.pcm1[(7, "n")]
    c.add("poly", x[7], PC_ROW - 0.15, (pad.x1 + pad.x2) / 2, PC_ROW + 0.15)
    for i in (0, 4, 8):
        _trim_n(c, s, i)

    def bar(xc: float):
        return c.add("metal1", xc - 0.11, BAR[0], xc + 0.11, BAR[1])

    # input pins: bars on Metal2 tracks over (or beside) their gate contacts
    c.pin("A", "input", bar(0.48))
    c.pin("B", "input", bar(0.96))
    c.pin("A_N", "input", bar(1.44))
    c.pin("B_N", "input", bar(2.40))
    # X: nMOS drain (column 4) -> low jog -> wall on track 1.92 -> pMOS drain (column 6)
    c.wire([(x[4], X_ROW), (1.92, X_ROW)])
    p6 = s.strap[(6, "p")]
    wall = c.add("metal1", 1.92 - 0.11, X_ROW - 0.08, 1.92 + 0.11, X_TOP)
    c.add("metal1", p6.x1, p6.y1, 1.92, X_TOP)      # keeps M1.b from p1's via at column 8
    c.pin("X", "output", wall)
    # p1: columns 0 and 8 over the pMOS in Metal2
    via1(c, x[0], P1_ROW)
    via1(c, x[8], P1_ROW)
    c.wire([(x[0], P1_ROW), (x[8], P1_ROW)], width=0.20, layer="metal2")
    return c
