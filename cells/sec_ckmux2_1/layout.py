"""sec_ckmux2_1: glitch-free clock multiplexer, X = A0 (S=0) / A1 (S=1), S asynchronous.

Per clock domain a flip-flop on the clock's falling edge (master latch transparent while
the clock is high, slave while it is low), fed the select gated by the other domain's
enable; X = NAND(NAND(A0, en0), NAND(A1, en1)).  One row, seven groups of columns:

    G0 NANDout | G1 NANDa(A0, s0b) | G2 c0 = !A0 | G3 slave0 master0 (mirrored) NOR0(s1, S)
    | S pin | G4 NAND1(S, s0) master1 slave1 | G5 c1 = !A1 | G6 NANDb(A1, s1)

Each latch is the one of sec_ckgate_1: TG | node | keeper clock pair | . | keeper data
pair | VSS/VDD | inverter | output; the TG's pMOS gate bends under the node into the
keeper's nMOS gate (poly), the other phase jumps over the node in Metal2.  Master and
slave share the master's output column.  The clock phases run in Metal2 on rows L (1.36)
and H2 (2.18) and swap rows inside the slave (through the slave TG's bent poly and the
slave's Metal2 jump).  Long nets use Metal2 over the rails: y1 at y = 0.22 (NANDb to
NANDout), s0 and s0b and s1 at y = 3.56; s1 reaches NOR0 on y = 0.64.  S is one poly
bridge between NOR0's and NAND1's S gates with the pin bar between the groups; A0/A1
reach the NANDs' clock gates by poly bridges from the clock inverters.
"""
from secells.draw.layout import Cell, frame, via1
from secells.draw.stick import Diff, Gate, place
from secells.tech.template import template

T = template()
L = 1.36          # clock phase row (Metal2) and the latch contacts on it
M = 1.76          # the latch poly bends
H2 = 2.18         # clock phase row (Metal2), keeper pMOS clock contacts
XR = 1.77         # latch node -> inverter gate (Metal1)
XBR = 2.43        # inverter output -> keeper data gate (Metal1)
ROW_LO = 0.22     # Metal2 over the VSS rail: y1
ROW_S1 = 0.64     # Metal2: s1 to NOR0
ROW_HI = 3.56     # Metal2 over the VDD rail: s0b, s0, s1
OUT_ROW = 1.60    # NANDout gate contacts, y0 in Metal2
N_TRIM = 1.00     # NANDout's VSS contacts stop here, clear of the y1 gate contact
BR_ROW = 1.50     # A0/A1 poly bridges
S_ROW = 1.47      # the S poly bridge and the S pin contact
D0_ROW = 1.80     # d0 from NOR0's nMOS output to the master TG input (Metal1)
D1_ROW = 1.70     # d1b from NAND1's pMOS output to the master TG input (Metal1)
Y_ROW = 1.70      # y0 / y1: the output NANDs' pMOS output to their nMOS output wall
S1_N = 1.28       # NOR0's s1 gate contact (under the d0 row)
W_TG = 0.42       # TG pMOS width (sets where its poly ends)


def G(key, *a, **k):
    return key, Gate(*a, **k)


def D(key, *a, **k):
    return key, Diff(*a, **k)


def domain(A, c, i, m, mb, s, sb):
    """Master + slave, input column first (normal orientation)."""
    return [
        D("i", i, i, sp=0.43),
        G("TGm", A, c, 0.42, W_TG, pcn=(0, L)),
        D("m", m, m, sp=0.48),
        G("kmc", c, A, 0.42, 0.42, pcn=(0, L), pcp=(0, H2)),
        D("km_", "", "", sp=0.25),
        G("kmd", mb, mb, 0.42, 0.42, pc=(0, XBR)),
        D("kmV", "VSS", "VDD"),
        G("Im", m, m, 0.42, 0.64, pc=(-0.10, XR)),
        D("mb", mb, mb, sp=0.40),
        G("TGs", c, A, 0.42, W_TG, pcn=(0, L), pcp=(0, H2)),
        D("s", s, s, sp=0.48),
        G("ksc", A, c, 0.42, 0.42, pcn=(0, L), pcp=(0, H2)),
        D("ks_", "", "", sp=0.25),
        G("ksd", sb, sb, 0.42, 0.42, pc=(0, XBR)),
        D("ksV", "VSS", "VDD"),
        G("Is", s, s, 0.42, 0.64, pc=(-0.10, XR)),
        D("sb", sb, sb),
    ]


def mirror(items):
    out = []
    for key, it in reversed(items):
        if isinstance(it, Gate):
            f = (lambda p: None if p is None else (-p[0], p[1]))
            it = Gate(it.n, it.p, it.wn, it.wp, it.ln, it.lp, f(it.pc), f(it.pcn), f(it.pcp))
        out.append((key, it))
    return out


class Group:
    def __init__(self, c: Cell, items, x0: float):
        self.keys = [k for k, _ in items]
        self.s = place(c, [it for _, it in items], x0)
        self.c = c

    def i(self, key):
        return self.keys.index(key)

    def x(self, key):
        return self.s.x[self.i(key)]

    def wall(self, key, width=0.16):
        return self.s.wall(self.c, self.i(key), width)

    def strap(self, key, side):
        return self.s.strap[(self.i(key), side)]

    @property
    def last(self):
        return self.s.x[-1]


def wire_domain(c: Cell, g: Group, sgn: int):
    """Latch walls, node lines, poly bends and the clock Metal2 inside one domain."""
    x = g.x
    for k in ("i", "m", "mb", "s", "sb"):
        g.wall(k)
    # node -> inverter gate, inverter output -> keeper data gate
    c.wire([(x("m"), XR), (x("Im") - 0.10 * sgn, XR)])
    c.wire([(x("s"), XR), (x("Is") - 0.10 * sgn, XR)])
    c.wire([(x("mb"), XBR), (x("kmd"), XBR)])
    c.wire([(x("sb"), XBR), (x("ksd"), XBR)])
    # poly bends: master TG pMOS (c) -> keeper nMOS (c); slave TG pMOS (A) -> keeper nMOS (A)
    p_bot = T.p_active_top - W_TG - 0.18
    c.add("poly", x("TGm") - 0.065, M - 0.065, x("TGm") + 0.065, p_bot)
    c.wire([(x("TGm"), M), (x("kmc"), M), (x("kmc"), L)], width=0.13, layer="poly")
    c.add("poly", x("TGs") - 0.065, M - 0.065, x("TGs") + 0.065, H2)
    c.wire([(x("TGs"), M), (x("ksc"), M), (x("ksc"), L)], width=0.13, layer="poly")
    # A: master TG nMOS (L) -> over m -> keeper pMOS (H2) -> slave TG pMOS contact (H2)
    via1(c, x("TGm"), L, m1_pad=True)
    via1(c, x("kmc"), H2, m1_pad=True, m1_vertical=False)
    via1(c, x("TGs"), H2, m1_pad=True)
    c.wire([(x("TGm"), L), (x("m"), L), (x("m"), H2), (x("TGs"), H2)], width=0.20, layer="metal2")
    # c: master keeper nMOS (L) -> slave TG nMOS (L) -> over s -> slave keeper pMOS (H2)
    via1(c, x("kmc"), L, m1_pad=True, m1_vertical=False)
    via1(c, x("TGs"), L, m1_pad=True)
    via1(c, x("ksc"), H2, m1_pad=True, m1_vertical=False)
    c.wire([(x("kmc"), L), (x("s"), L), (x("s"), H2), (x("ksc"), H2)], width=0.20, layer="metal2")
    # A leaves the slave keeper nMOS contact on row L
    via1(c, x("ksc"), L, m1_pad=True, m1_vertical=False)


def trim_n(c: Cell, g: Group, key: str, top: float) -> None:
    """Shorten a column's nMOS contacts (cuts and Metal1 strap) to end at `top`."""
    strap = g.strap(key, "n")
    old, xc = strap.y2, (strap.x1 + strap.x2) / 2
    for r in c.rects:
        if r.layer == "ndc" and abs((r.x1 + r.x2) / 2 - xc) < 1e-6:
            r.y2 = round(top - 0.05, 3)
        elif r.layer == "metal1" and r.x1 == strap.x1 and r.x2 == strap.x2 and abs(r.y2 - old) < 1e-6:
            r.y2 = top


def m2(c, pts):
    c.wire(pts, width=0.20, layer="metal2")


def build() -> Cell:
    c = Cell("sec_ckmux2_1", sites=47)   # one site past the last pMOS: its pSD enclosure stays within the template's reach
    frame(c)
    g0 = Group(c, [D("c0", "VSS", "X"), G("y1", "y1", "y1", 0.90, 1.12, pc=(0, OUT_ROW)),
                   D("c2", "", "VDD"), G("y0", "y0", "y0", 0.90, 1.12, pc=(0, OUT_ROW)),
                   D("X", "X", "X", sp=0.40)], 0.275)
    g1 = Group(c, [D("y0", "y0", "y0", sp=0.365), G("s0b", "s0b", "s0b", 0.80, 0.74, pc=(0, H2)),
                   D("c2", "", "VDD"), G("A0", "A0", "A0", 0.80, 0.74), D("c4", "VSS", "y0")],
               g0.last + 0.51)
    a0_x = 3.84
    g2x0 = g1.last + 0.51
    g2 = Group(c, [D("c0", "VSS", "VDD"), G("A0", "A0", "A0", 0.42, 0.64, pc=(a0_x - g2x0 - 0.255, BR_ROW)),
                   D("c0w", "c0", "c0", sp=0.47)], g2x0)
    nor0 = [G("s1", "s1", "s1", 0.42, 0.64, pc=(0, S1_N)), D("n_", "VSS", ""),
            G("S", "S", "S", 0.42, 0.64), D("d0", "d0", "VDD")]
    g3 = Group(c, mirror(domain("A0", "c0", "d0", "m0", "m0b", "s0", "s0b")) + nor0, g2.last + 0.51)
    s_bar_x = 12.0
    nand1 = [D("d1", "VSS", "d1b"), G("S", "S", "S", 0.42, 0.42), D("n_", "", "VDD"),
             G("s0", "s0", "s0", 0.42, 0.42, pc=(0, H2))]
    g4 = Group(c, nand1 + domain("A1", "c1", "d1b", "m1", "m1b", "s1", "s1b"), s_bar_x + 0.37)
    a1_x = 20.16
    g5x0 = g4.last + 0.51
    g5 = Group(c, [D("c1w", "c1", "c1", sp=0.47), G("A1", "A1", "A1", 0.42, 0.64, pc=(a1_x - g5x0 - 0.47, BR_ROW)),
                   D("c2", "VSS", "VDD")], g5x0)
    g6 = Group(c, [D("c0", "VSS", "y1"), G("A1", "A1", "A1", 0.80, 0.74), D("c2", "", "VDD"),
                   G("s1", "s1", "s1", 0.80, 0.74, pc=(-0.04, H2)), D("y1", "y1", "y1", sp=0.325)], g5.last + 0.51)
    assert g4.x("d1") - g3.x("d0") >= 0.74 - 1e-9 and s_bar_x - g3.x("d0") >= 0.37 - 1e-9
    assert abs(g2.x("A0") - a0_x) < 0.03 and abs(g5.x("A1") - a1_x) < 0.2

    trim_n(c, g0, "c0", N_TRIM)
    wire_domain(c, g3, -1)
    wire_domain(c, g4, +1)

    # ---- G0: X = NAND(y0, y1); X joined over the VDD strap in Metal2
    p0 = g0.strap("c0", "p")
    via1(c, g0.x("c0"), p0.y2 - 0.20)
    via1(c, g0.x("X"), p0.y2 - 0.20)
    m2(c, [(g0.x("c0"), p0.y2 - 0.20), (g0.x("X"), p0.y2 - 0.20)])
    c.pin("X", "output", g0.wall("X", 0.22))
    # y0: NANDa's output wall -> NANDout y0 gate (Metal2 on OUT_ROW)
    g1.wall("y0")
    p4 = g1.strap("c4", "p")
    c.wire([(g1.x("c4"), p4.y1 + 0.08), (g1.x("c4"), Y_ROW), (g1.x("y0"), Y_ROW)])
    via1(c, g1.x("y0"), OUT_ROW)
    via1(c, g0.x("y0"), OUT_ROW, m1_pad=True)
    m2(c, [(g1.x("y0"), OUT_ROW), (g0.x("y0"), OUT_ROW)])
    # y1: NANDb's output wall -> Metal2 over VSS -> NANDout y1 gate
    g6.wall("y1")
    p0b = g6.strap("c0", "p")
    c.wire([(g6.x("c0"), p0b.y1 + 0.08), (g6.x("c0"), Y_ROW), (g6.x("y1"), Y_ROW)])
    n_y1 = g6.strap("y1", "n")
    y_v = (n_y1.y1 + n_y1.y2) / 2
    via1(c, g6.x("y1"), y_v)
    via1(c, g0.x("y1"), OUT_ROW, m1_pad=True)
    m2(c, [(g6.x("y1"), y_v), (g6.x("y1"), ROW_LO), (g0.x("y1"), ROW_LO), (g0.x("y1"), OUT_ROW)])

    # ---- A0: poly bridge NANDa <-> c0 inverter; pin bar on the inverter's gate contact;
    #      the slave keeper's A0 (row L) lands on the bar at y = 1.26
    c.wire([(g1.x("A0"), BR_ROW), (g2.x("A0"), BR_ROW)], width=0.13, layer="poly")
    a0_bar = c.add("metal1", a0_x - 0.11, 1.115, a0_x + 0.11, 2.245)
    c.pin("A0", "input", a0_bar)
    via1(c, a0_x, 1.26)
    m2(c, [(g3.x("ksc"), L), (a0_x, L), (a0_x, 1.26)])
    # c0: slave keeper pMOS (H2) -> c0 inverter output wall
    g2.wall("c0w")
    via1(c, g2.x("c0w"), H2)
    m2(c, [(g3.x("ksc"), H2), (g2.x("c0w"), H2)])

    # ---- A1 likewise on the right
    c.wire([(g5.x("A1"), BR_ROW), (g6.x("A1"), BR_ROW)], width=0.13, layer="poly")
    a1_bar = c.add("metal1", a1_x - 0.11, 1.115, a1_x + 0.11, 2.245)
    c.pin("A1", "input", a1_bar)
    via1(c, a1_x, 1.26)
    m2(c, [(g4.x("ksc"), L), (a1_x, L), (a1_x, 1.26)])
    g5.wall("c1w")
    via1(c, g5.x("c1w"), H2)
    m2(c, [(g4.x("ksc"), H2), (g5.x("c1w"), H2)])

    # ---- s0b: slave0 output -> NANDa (Metal2 over VDD)
    def up(g, key):
        """A via on a wall's pMOS strap; returns its y."""
        p = g.strap(key, "p")
        y = p.y2 - 0.20
        via1(c, g.x(key), y)
        return y
    y = up(g3, "sb")
    via1(c, g1.x("s0b"), H2, m1_pad=True)
    m2(c, [(g3.x("sb"), y), (g3.x("sb"), ROW_HI), (g1.x("s0b"), ROW_HI), (g1.x("s0b"), H2)])
    # s0: slave0 node -> NAND1's s0 gate
    y = up(g3, "s")
    via1(c, g4.x("s0"), H2, m1_pad=True)
    m2(c, [(g3.x("s"), y), (g3.x("s"), ROW_HI), (g4.x("s0"), ROW_HI), (g4.x("s0"), H2)])
    # s1: slave1 node -> NANDb's s1 gate (over VDD) and -> NOR0's s1 gate (y = 0.64)
    y = up(g4, "s")
    via1(c, g6.x("s1") - 0.04, H2, m1_pad=True)
    m2(c, [(g4.x("s"), y), (g4.x("s"), ROW_HI), (g6.x("s1") - 0.04, ROW_HI), (g6.x("s1") - 0.04, H2)])
    via1(c, g3.x("s1"), S1_N, m1_pad=True)
    m2(c, [(g4.x("s"), ROW_HI), (g4.x("i"), ROW_HI), (g4.x("i"), ROW_S1),
           (g3.x("s1"), ROW_S1), (g3.x("s1"), S1_N)])

    # ---- d0: NOR0's nMOS output -> master0 TG input wall
    n_d0 = g3.strap("d0", "n")
    c.wire([(g3.x("d0"), n_d0.y2 - 0.08), (g3.x("d0"), D0_ROW), (g3.x("i"), D0_ROW)])
    # ---- d1b: NAND1's pMOS output -> master1 TG input wall
    p_d1 = g4.strap("d1", "p")
    c.wire([(g4.x("d1"), p_d1.y1 + 0.08), (g4.x("d1"), D1_ROW), (g4.x("i"), D1_ROW)])
    # ---- S: one poly bridge between NOR0's and NAND1's S gates, pin bar between the groups
    c.wire([(g3.x("S"), S_ROW), (g4.x("S"), S_ROW)], width=0.13, layer="poly")
    from secells.draw.layout import poly_contact
    poly_contact(c, s_bar_x, S_ROW)
    s_bar = c.add("metal1", s_bar_x - 0.11, 1.115, s_bar_x + 0.11, 1.825)
    c.pin("S", "input", s_bar)
    return c
