"""sec_celem_1: inverting C-element with a weak keeper (Lab 2; paper Fig. 2, Table 1).

    pA-pB (series) pull Y up when A=B=0;  nB-nA (series) pull Y down when A=B=1
    Y -O-> YN (outside inverter);  YN -K-> Y (inside inverter: W 0.30, L 0.55, weak)

One row of columns: VSS/VDD | A | (shared, uncontacted) | B | Y | K | VSS/VDD | O | YN.
A and B are pin bars on their gate contacts; Y and YN are walls on Metal2 tracks.
Y runs to O's gate in Metal1 on the input row, YN to K's gate on the high one.
"""
from secells.draw.layout import Cell, frame
from secells.draw.stick import Diff, Gate, place
from secells.tech.template import template

T = template()
IN_ROW, H_ROW = 1.47, 2.12
WN, WP = 0.74, 1.24          # input stack
WK, LK = 0.30, 0.55          # keeper inside inverter (see README)
WON, WOP = 0.74, 0.74        # keeper outside inverter


def build() -> Cell:
    c = Cell("sec_celem_1", sites=8)
    frame(c)
    items = [
        Diff("VSS", "VDD", sp=0.38),                                   # 0
        Gate("A", "A", WN, WP, pc=(0, IN_ROW)),                         # 1
        Diff("", "", sp=0.24),                                         # 2 stack middles
        Gate("B", "B", WN, WP, pc=(0, IN_ROW)),                         # 3
        Diff("Y", "Y", sp=0.39, track=True),                           # 4
        Gate("YN", "YN", WK, WK, ln=LK, lp=LK, pc=(0, H_ROW)),          # 5 K
        Diff("VSS", "VDD"),                                            # 6
        Gate("Y", "Y", WON, WOP, pc=(-0.115, IN_ROW)),                   # 7 O
        Diff("YN", "YN", track=True),                                  # 8
    ]
    s = place(c, items, x0=0.58)
    x = s.x

    def wall(i, width=0.22):
        return s.wall(c, i, width)

    y_wall, yn_wall = wall(4), wall(8)
    c.wire([(x[4], IN_ROW), (x[7] - 0.115, IN_ROW)])       # Y -> O gate
    c.wire([(x[8], H_ROW), (x[5], H_ROW)])               # YN -> K gate
    for i, name in ((1, "A"), (3, "B")):
        bar = c.add("metal1", x[i] - 0.105, 1.115, x[i] + 0.105, 1.825)
        c.pin(name, "input", bar)
    c.pin("Y", "output", y_wall)
    c.pin("YN", "output", yn_wall)
    return c
