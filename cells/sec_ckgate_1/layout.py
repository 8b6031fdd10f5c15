"""sec_ckgate_1: latch-based integrated clock gate, GCLK = CLK & (GATE latched while CLK=0).

    CLK -A-> CLKB
    GATE =TG(n:CLKB, p:CLK)= X ;  X -I1-> XB ;  XB -CI(n:CLK, p:CLKB)-> X  (keeper)
    G = NAND(CLK, X) ;  G -I2-> GCLK

One row of columns in three groups:

    GATE | TG | X | CI | . | CI(XB) | VSS/VDD | I1 | XB  ||  VSS/VDD | NX | ./G | NC | G/VDD
      ||  CLKB | A | VSS/VDD | I2 | GCLK

The TG and the keeper's clocked pair stand on either side of X with swapped clock
phases: CLK is one poly from the TG's pMOS gate, bent down under X, to the keeper's
nMOS gate; CLKB jumps over X in Metal2 from the TG's nMOS gate to the keeper's pMOS
gate and runs on along the band to the A inverter, whose output column is joined in
Metal2 so that G can leave the NAND in Metal1 under it.  CLK reaches the NAND in Metal2
(row L) and A's gate in poly; X reaches the NAND's X gate by a poly bridge from I1's
gate under the XB column.  GATE and GCLK are walls on Metal2 tracks, CLK a bar on
track 4.32 over the NAND's CLK gate contact.
"""
from secells.draw.layout import Cell, frame, via1
from secells.draw.stick import Diff, Gate, place
from secells.tech.template import template

T = template()
L_ROW = 1.36      # CLK: TG/keeper contact, Metal2 to the NAND; CLKB: TG nMOS gate
M_ROW = 1.76      # the CLK poly bend under X
H2_ROW = 2.18     # CLKB: keeper pMOS gate contact and the Metal2 run to A
X_ROW = 1.77      # X in Metal1 from the TG/keeper output to I1's gate, and the X poly bridge
XB_ROW = 2.43     # XB from I1's output to the keeper's XB gate
G_ROW = 2.10      # G from the NAND output to I2's gate
D_ROW = 1.70      # I2's gate contact
D_DX = -0.095     # I2 gate contact: M1.b from the GCLK wall
CLK_PIN_X = 4.32  # the CLK pin bar's Metal2 track
NC_DX = CLK_PIN_X - 4.38


def build() -> Cell:
    c = Cell("sec_ckgate_1", sites=14)
    frame(c)
    items = [
        Diff("GATE", "GATE", sp=0.40, track=True),                       # 0 pin wall
        Gate("CLKB", "CLK", 0.42, 0.64, pcn=(0, L_ROW)),                 # 1 TG
        Diff("X", "X", sp=0.48),                                         # 2
        Gate("CLK", "CLKB", 0.42, 0.42, pcn=(0, L_ROW), pcp=(0, H2_ROW)),  # 3 keeper clock pair
        Diff("", "", sp=0.25),                                           # 4
        Gate("XB", "XB", 0.42, 0.42, pc=(0, XB_ROW)),                    # 5 keeper XB pair
        Diff("VSS", "VDD"),                                              # 6
        Gate("X", "X", 0.42, 0.64, pc=(-0.10, X_ROW)),                   # 7 I1
        Diff("XB", "XB"),                                                # 8
        Diff("VSS", "VDD"),                                              # 9
        Gate("X", "X", 0.64, 0.84),                                      # 10 NAND, X input
        Diff("", "G"),                                                   # 11
        Gate("CLK", "CLK", 0.64, 0.84, pc=(NC_DX, L_ROW)),               # 12 NAND, CLK input
        Diff("G", "VDD", sp=0.31),                                       # 13
        Diff("CLKB", "CLKB"),                                            # 14
        Gate("CLK", "CLK", 0.42, 0.64),                                  # 15 A
        Diff("VSS", "VDD"),                                              # 16
        Gate("G", "G", 0.80, 1.12, pc=(D_DX, D_ROW)),                   # 17 I2
        Diff("GCLK", "GCLK", track=True),                                # 18 pin wall
    ]
    s = place(c, items, x0=0.48)
    x = s.x
    assert abs(x[12] + NC_DX - CLK_PIN_X) < 1e-6, x[12]

    # --- CLK poly: TG pMOS gate bends down under X into the keeper's nMOS gate
    p_bot = T.p_active_top - 0.64 - 0.18
    c.add("poly", x[1] - 0.065, M_ROW - 0.065, x[1] + 0.065, p_bot)
    c.wire([(x[1], M_ROW), (x[3], M_ROW), (x[3], L_ROW)], width=0.13, layer="poly")

    # --- X: output wall, Metal1 to I1's gate; poly bridge I1 -> NAND X gate
    s.wall(c, 2)
    c.wire([(x[2], X_ROW), (x[7] - 0.10, X_ROW)])
    c.wire([(x[7], X_ROW), (x[10], X_ROW)], width=0.13, layer="poly")

    # --- XB: I1 output wall, Metal1 to the keeper's XB gate
    s.wall(c, 8)
    c.wire([(x[8], XB_ROW), (x[5], XB_ROW)])

    # --- CLKB: A's output joined in Metal2; Metal2 along H2 to the keeper pMOS gate,
    #     then over X down to the TG nMOS gate on row L
    n14, p14 = s.strap[(14, "n")], s.strap[(14, "p")]
    yn, yp = (n14.y1 + n14.y2) / 2, (p14.y1 + p14.y2) / 2
    via1(c, x[14], yn, m1_pad=True)
    via1(c, x[14], yp)
    via1(c, x[3], H2_ROW, m1_pad=True, m1_vertical=False)
    via1(c, x[1], L_ROW, m1_pad=True)
    c.wire([(x[14], yn), (x[14], yp)], width=0.20, layer="metal2")
    c.wire([(x[14], H2_ROW), (x[2], H2_ROW), (x[2], L_ROW), (x[1], L_ROW)], width=0.20, layer="metal2")

    # --- CLK: keeper nMOS gate contact (row L) -> Metal2 -> CLK pin bar at the NAND
    via1(c, x[3], L_ROW, m1_pad=True, m1_vertical=False)
    via1(c, CLK_PIN_X, 1.68)
    c.wire([(x[3], L_ROW), (CLK_PIN_X, L_ROW), (CLK_PIN_X, 1.68)], width=0.20, layer="metal2")
    # NAND CLK gate -> A's gate in poly, under G and the CLKB column
    c.wire([(x[12], L_ROW), (x[15], L_ROW)], width=0.13, layer="poly")
    clk_bar = c.add("metal1", CLK_PIN_X - 0.11, 0.69, CLK_PIN_X + 0.11, 1.84)
    c.pin("CLK", "input", clk_bar)

    # --- G: NAND pMOS output (11) and nMOS output (13) -> I2's gate
    p11 = s.strap[(11, "p")]
    n13 = s.strap[(13, "n")]
    c.wire([(x[11], p11.y1 + 0.08), (x[11], G_ROW), (x[17] + D_DX, G_ROW), (x[17] + D_DX, D_ROW)])
    c.wire([(x[13], n13.y2 - 0.08), (x[13], G_ROW)])

    # --- pins
    c.pin("GATE", "input", s.wall(c, 0, 0.22))
    c.pin("GCLK", "output", s.wall(c, 18, 0.22))
    return c
