"""sec_tglat_1: transmission-gate D latch, high enable (Lab 1).

    GATE -I1-> gn -I2-> gp
    D  =TG1(n:gp, p:gn)=  X  =TG2(n:gn, p:gp)=  F
    X -I4-> XB ;  XB -I5-> F (keeper) ;  XB -I6-> Q

One row of columns: the clock inverters, the two transmission gates with the
keeper inverter and the storage inverter, then the output inverter.  The two
clock phases cross over the X node: gn in poly (TG1's pMOS gate bends down
under X into TG2's nMOS gate), gp over it in Metal2.
"""
from secells.draw.layout import Cell, frame, via1
from secells.draw.stick import Diff, Gate, place
from secells.tech.template import template

T = template()
L_ROW, M_ROW, H_ROW, H2_ROW = 1.36, 1.76, 2.12, 2.18   # band rows between the nMOS and pMOS
VIA = 0.48                                            # gate-to-contact distance where a via sits


def build() -> Cell:
    c = Cell("sec_tglat_1", sites=15)
    frame(c)
    items = [
        Diff("gn", "gn", sp=VIA),                                       # 0
        Gate("GATE", "GATE", 0.42, 0.64, pc=(0, L_ROW)),                 # 1 I1
        Diff("VSS", "VDD"),                                             # 2
        Gate("gn", "gn", 0.42, 0.64, pc=(-0.115, H_ROW)),                 # 3 I2
        Diff("gp", "gp"),                                               # 4
        Diff("D", "D", sp=VIA, track=True),                               # 5
        Gate("gp", "gn", 0.50, 0.64, pcn=(0, L_ROW), pcp=(0, H_ROW)),    # 6 TG1
        Diff("X", "X", sp=VIA),                                         # 7
        Gate("gn", "gp", 0.42, 0.42, pcp=(0, H2_ROW)),                   # 8 TG2
        Diff("F", "F", sp=VIA),                                           # 9
        Gate("XB", "XB", 0.42, 0.42, pc=(0.10, H_ROW)),                     # 10 I5
        Diff("VSS", "VDD"),                                             # 11
        Gate("X", "X", 0.50, 0.74, pc=(-0.115, L_ROW)),                       # 12 I4
        Diff("XB", "XB"),                                               # 13
        Diff("VSS", "VDD"),                                             # 14
        Gate("XB", "XB", 0.66, 0.90, pc=(0, H_ROW)),                     # 15 I6
        Diff("Q", "Q", track=True),                                     # 16
    ]
    s = place(c, items, x0=0.48)
    x = s.x

    def wall(i, width=0.16):
        return s.wall(c, i, width)

    for i in (0, 4, 7, 9, 13):
        wall(i)
    # gn: I1 output to I2 gate in Metal1; on to TG1/TG2 in Metal2 and poly
    c.wire([(x[0], H_ROW), (x[3] - 0.12, H_ROW)])
    via1(c, x[3] - 0.12, H_ROW)
    via1(c, x[6], H_ROW, m1_pad=True)
    c.wire([(x[3] - 0.12, H_ROW), (x[6], H_ROW)], width=0.20, layer="metal2")
    # TG1 pMOS gate bends down under X and becomes TG2's nMOS gate
    c.wire([(x[6], H_ROW), (x[6], M_ROW), (x[8], M_ROW), (x[8], 1.0)], width=0.13, layer="poly")
    c.add("poly", x[6] - 0.15, M_ROW - 0.065, x[6] + 0.15, H_ROW)   # no notch under the pad
    # gp: I2 output to TG1 nMOS gate and TG2 pMOS gate, in Metal2
    via1(c, x[4], L_ROW)
    via1(c, x[6], L_ROW, m1_pad=True)
    via1(c, x[8], H2_ROW, m1_pad=True)
    xm = (x[6] + x[8]) / 2
    c.wire([(x[4], L_ROW), (xm, L_ROW), (xm, H2_ROW), (x[8], H2_ROW)], width=0.20, layer="metal2")
    # X to the I4 gate, in Metal2 below the band
    y_x = 0.84
    via1(c, x[7], y_x)
    via1(c, x[12] - 0.12, L_ROW, m1_pad=True)
    c.wire([(x[7], y_x), (x[12] - 0.12, y_x), (x[12] - 0.12, L_ROW)], width=0.20, layer="metal2")
    # XB to the I5 and I6 gates
    c.wire([(x[10] + 0.10, H_ROW), (x[15], H_ROW)])
    # pins: D and Q are wide walls on Metal2 tracks; GATE a bar on I1's gate
    c.pin("D", "input", wall(5, 0.22))
    c.pin("Q", "output", wall(16, 0.22))
    gate_bar = c.add("metal1", x[1] - 0.11, 1.115, x[1] + 0.11, 1.825)
    c.pin("GATE", "input", gate_bar)
    return c
