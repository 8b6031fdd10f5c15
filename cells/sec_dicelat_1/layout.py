"""sec_dicelat_1: DICE latch, high enable (Lab 7): Q follows D while GATE=1, holds while GATE=0.

    D -I1-> dn ;  D -I3-> dx -I2-> dt ;  dt =A1,A3(GATE)= X1, X3 ;  dn =A2,A4(GATE)= X2, X4
    Xi: pMOS gated by X(i-1) to VDD, nMOS gated by X(i+1) to VSS (the interlocked ring)
    X4 -IQ-> Q

One row of columns.  The ring is drawn as two groups that each hold the nodes of one data
polarity, so each group's two access nMOS share their data column between them:

    dn | I1(D) | . | I3(D) | dx || . | I2(dx) | dt ||  N1 X1 A1|P1 dt A3|P3 X3 N3 . N2 X2 A2|P2 dn A4|P4 X4 N4  || GATE || IQ Q

An access column carries the access nMOS below and a ring pMOS above (split poly).  The four
ring nets each cross to the other group in Metal2 (one horizontal row each, X2's row steps up
past X3's wall); dn and dt reach their data columns in Metal2 too (dt on the lowest row, dn one
above).  GATE runs as one poly line under the nMOS row, from the first access gate to a riser
before the output inverter that carries the GATE pin: the ring nMOS stand raised by `LIFT` so
their end caps clear it (Gat.b), while the access gates reach down into it.
"""
from secells.draw.layout import CNT, Cell, frame, poly_contact, via1
from secells.draw.stick import Diff, Gate, place
from secells.tech.rules import R
from secells.tech.template import snap, snap_up, template

T = template()
PIN_W = 0.22                                   # pin bars: a V1.a via with V1.c on both sides, rounded up
# GATE line under the nMOS row: Gat.d above the substrate tie, one gate length wide
BUS_Y1 = snap(T.tie_half + R["Gat.d"])
BUS_Y2 = snap(BUS_Y1 + R["Gat.a"])
# ring and inverter nMOS over the line: end cap (Gat.c) Gat.b above it
LIFT = snap_up(BUS_Y2 + R["Gat.b"] + R["Gat.c"] - T.n_active_bottom)
# a pin bar beside a diffusion strap (M1.b), a poly riser's contact beside an Activ (Cnt.e)
BAR_GAP = snap_up(max(PIN_W / 2 + R["M1.b"] + CNT / 2, CNT / 2 + R["Cnt.e"] + CNT / 2 + R["Cnt.c"]))
# a pin bar's neighbouring strap also clears the bar moved half a Metal2 pitch toward it (the
# off-grid negative control moves it there: it must lose its tracks, not short to a rail)
PIN_GAP = snap_up(max(BAR_GAP, T.m2_pitch / 2 + PIN_W / 2 + CNT / 2 + 0.005))
JOG = 0.115        # a gate contact (with its via) pushed off a wall: M1.b between their Metal1
SRC_SP = 0.36      # data column between two access gates: room for both contacts' vias
# Metal2 rows (a via's pad keeps Mn.b from the next row's line) and their gate contacts
R0, H1, H2, H3, H4, H5 = 0.66, 1.12, 1.58, 2.04, 2.52, 2.98
D_PC = 1.70        # I1's gate contact, inside the D pin bar
D_BAR = (0.695, D_PC + CNT / 2 + R["M1.c1"])   # covers Via1 crossings y = 0.84 and 1.26
DX_ROW = 1.80      # dx from I3's output to I2's gate, in Metal1
Q_IN = 1.55        # X4 to the output inverter's gate, in Metal1
G_PC = 2.73        # GATE riser's contact, inside the GATE pin bar
G_BAR = (2.375, 3.085)                          # covers Via1 crossings y = 2.52 and 2.94

WN, WP = 0.42, 0.30      # ring nMOS / pMOS
WA = 0.58                # access nMOS
def _ring_half(n1_gate, node1, p1_gate, data, p2_gate, node2, n2_gate, rows):
    """One half of the ring, the nodes of one data polarity: VSS, a ring nMOS, node1, its access
    gate | ring pMOS, the shared data column, the other access gate | ring pMOS, node2, a ring nMOS.
    rows: the gate contacts' rows (first nMOS, first pMOS, second pMOS, second nMOS)."""
    ra, rb, rc, rd = rows
    return [
        Diff("VSS", None),
        Gate(n1_gate, None, WN, lift=LIFT, pcn=(-JOG, ra)),
        Diff(node1, node1),
        Gate("GATE", p1_gate, WA, WP, pcp=(JOG, rb)),
        Diff(data, "VDD", sp=SRC_SP),
        Gate("GATE", p2_gate, WA, WP, pcp=(-JOG, rc)),
        Diff(node2, node2),
        Gate(n2_gate, None, WN, lift=LIFT, pcn=(JOG, rd)),
    ]


ITEMS = [
    Diff("dn", "dn", sp=0.48),                                        # 0  I1 output
    Gate("D", "D", 0.96, 0.84, pc=(0, D_PC)),                         # 1  I1 (D pin bar)
    Diff("VSS", "VDD", sp=PIN_GAP),                                   # 2
    Gate("D", "D", 0.42, 0.42),                                       # 3  I3 (poly bridge from I1)
    Diff("dx", "dx"),                                                 # 4  I3 output
    Diff("VSS", "VDD"),                                               # 5
    Gate("dx", "dx", 0.96, 0.84, pc=(-JOG, DX_ROW)),                   # 6  I2
    Diff("dt", "dt"),                                                 # 7  I2 output
    *_ring_half("X2", "X1", "X4", "dt", "X2", "X3", "X4", (H4, H2, H4, H2)),   # 8-15: N1 X1 A1|P1 dt A3|P3 X3 N3
    *_ring_half("X3", "X2", "X1", "dn", "X3", "X4", "X1", (H4, H3, H4, H3)),   # 16-23: N2 X2 A2|P2 dn A4|P4 X4 N4
    Diff("VSS", None),                                                # 24
]
OUT = [
    Diff("VSS", "VDD"),                                               # 0
    Gate("X4", "X4", 0.74, 1.12, pc=(-JOG, Q_IN)),                     # 1  IQ
    Diff("Q", "Q", track=True),                                       # 2  Q pin wall
]


def _track_at_or_after(x: float) -> float:
    return next(t for t in T.m2_tracks(x + T.m2_pitch) if t >= x - 1e-9)


def build() -> Cell:
    probe = Cell("probe", sites=1)
    x_riser = _track_at_or_after(place(probe, ITEMS, x0=0.48).x[-1] + BAR_GAP)
    x_q = place(probe, OUT, x0=x_riser + PIN_GAP).x[-1]
    c = Cell("sec_dicelat_1", sites=round(x_q / T.site_width) + 1)   # one site past the Q wall
    frame(c)
    s = place(c, ITEMS, x0=0.48)
    x = s.x
    o = place(c, OUT, x0=x_riser + PIN_GAP)
    xo = o.x

    for i in (0, 4, 7, 10, 14, 18, 22):
        s.wall(c, i)

    # D: a bar on I1's gate contact, on the Metal2 track x[1]; a poly bridge on to I3's gate
    c.pin("D", "input", c.add("metal1", x[1] - PIN_W / 2, D_BAR[0], x[1] + PIN_W / 2, D_BAR[1]))
    c.wire([(x[1], D_PC), (x[3], D_PC)], width=R["Gat.a"], layer="poly")

    # dx: I3 output to I2's gate
    c.wire([(x[4], DX_ROW), (x[6] - JOG, DX_ROW)])

    # dn: I1 output, in Metal2 over the drivers and the first group to the dn column (20)
    via1(c, x[0], H3)
    xj = (x[7] + x[8]) / 2
    c.wire([(x[0], H3), (xj, H3), (xj, H1), (x[20], H1)], width=R["Mn.a"], layer="metal2")
    via1(c, x[20], H1)

    # dt: I2 output to the dt column (12), on the lowest row
    via1(c, x[7], R0)
    via1(c, x[12], R0)
    c.wire([(x[7], R0), (x[12], R0)], width=R["Mn.a"], layer="metal2")

    # X1 (wall 10) to P2 (19) and N4 (23)
    via1(c, x[10], H3)
    for xv in (x[19] + JOG, x[23] + JOG):
        via1(c, xv, H3, m1_pad=True)
    c.wire([(x[10], H3), (x[23] + JOG, H3)], width=R["Mn.a"], layer="metal2")

    # X4 (wall 22) to P1 (11) and N3 (15); to the output inverter in Metal1
    for xv in (x[11] + JOG, x[15] + JOG):
        via1(c, xv, H2, m1_pad=True)
    via1(c, x[22], H2)
    c.wire([(x[11] + JOG, H2), (x[22], H2)], width=R["Mn.a"], layer="metal2")
    c.wire([(x[22], Q_IN), (xo[1] - JOG, Q_IN)])

    # X2 (wall 18) to N1 (9) and P3 (13): row H4 in the first group, H5 over X3's wall and N2
    for xv in (x[9] - JOG, x[13] - JOG):
        via1(c, xv, H4, m1_pad=True)
    via1(c, x[18], H5)
    xk = (x[14] + x[15]) / 2
    c.wire([(x[9] - JOG, H4), (xk, H4), (xk, H5), (x[18], H5)], width=R["Mn.a"], layer="metal2")

    # X3 (wall 14) to N2 (17) in Metal1, on to P4 (21) in Metal2
    c.wire([(x[14], H4), (x[17] - JOG, H4)])
    for xv in (x[17] - JOG, x[21] - JOG):
        via1(c, xv, H4, m1_pad=True)
    c.wire([(x[17] - JOG, H4), (x[21] - JOG, H4)], width=R["Mn.a"], layer="metal2")

    # GATE: poly line under the nMOS row joining the four access gates, up a riser to the pin
    hl = R["Gat.a"] / 2
    c.add("poly", x[11] - hl, BUS_Y1, x_riser + hl, BUS_Y2)
    c.add("poly", x_riser - hl, BUS_Y1, x_riser + hl, G_PC)
    poly_contact(c, x_riser, G_PC)
    c.pin("GATE", "input", c.add("metal1", x_riser - PIN_W / 2, G_BAR[0], x_riser + PIN_W / 2, G_BAR[1]))

    c.pin("Q", "output", o.wall(c, 2, PIN_W))
    return c
