"""The capstone flip-flops (Lab 6) composed from the Lab 1-4 layouts: the time-shifted-output
flip-flop (paper Fig. 4) and the wide-pulse-detecting flip-flop (paper Fig. 6/7); and next term's
duplication flip-flop (paper Fig. 1), which shares the time-shifted one's parts from the masters on."""
from __future__ import annotations

import itertools

from secells.draw.layout import Cell, Rect
from secells.draw.compose import H, T, Inst, Part, clock_buffer, compose, from_cell, latch_core, place_rows, tg_mux
from secells.draw.router import END, M2W, MIN_LEN, _NoTrack


def _lab_part(cell_name: str) -> Part:
    from secells.draw import cells
    return from_cell(cells.info(cell_name).build_layout())


def xor_part() -> Part:
    """sec_xor2c_1 (Lab 4) with its p1 wire (the pMOS pair's far node, over the cell) lifted
    from Metal2 to Metal3: same devices and nodes; the stubs of the nets around the XOR can then
    cross it in Metal2.  The Via1 pads at both ends stay, grown to the Mn.d area, with a Via2 on each."""
    p = _lab_part("sec_xor2c_1")
    wires = [r for r in p.rects if r.layer == "metal2" and r.w > 1.0]
    assert len(wires) == 1, wires
    w = wires[0]
    yc = (w.y1 + w.y2) / 2
    p.rects.remove(w)
    p.rects.append(Rect("metal3", w.x1, w.y1, w.x2, w.y2))
    for v in [r for r in p.rects if r.layer == "via1" and r.y1 < yc < r.y2]:
        x = (v.x1 + v.x2) / 2
        for r in [r for r in p.rects if r.layer == "metal2" and r.x1 < x < r.x2 and r.y1 < yc < r.y2]:
            p.rects.remove(r)
        half = MIN_LEN / 2
        p.rects += [Rect("via2", v.x1, v.y1, v.x2, v.y2),
                    Rect("metal2", x - M2W / 2, yc - half, x + M2W / 2, yc + half),
                    Rect("metal3", x - M2W / 2, yc - END, x + M2W / 2, yc + END)]   # Mn.c1 end-caps
    return p


def _delay_part(n: int) -> Part:
    from secells.draw.delayline import build_delay
    return from_cell(build_delay(f"sec_dly{n}_1", n))


MASTER = {"on": "cn", "off": "c"}      # transparent while CLK is low
SLAVE = {"on": "c", "off": "cn"}       # transparent while CLK is high


SHIFTS = [(), (0.0, T.site_width), (T.site_width, 0.0), (0.0, 2 * T.site_width), (2 * T.site_width, 0.0)]


def _arrangements(make, fixed: list[list[str]], floating: list[str]):
    """Row contents: `fixed` parts stay in their row, each `floating` part goes to the end of
    either row (in the order given).  Yields (rows of Insts, shift) for every choice and offset."""
    for choice in itertools.product(range(len(fixed)), repeat=len(floating)):
        for shift in SHIFTS:
            order = [list(r) for r in fixed]
            for name, r in zip(floating, choice):
                order[r].append(name)
            i = make()
            rows = []
            for r, names in enumerate(order):
                rows.append([i[nm] for nm in names])
                for nm in names:
                    i[nm].row = r
            yield rows, shift


def _best(name, candidates, nets, pins, middle=("c", "cn")):
    """The smallest row arrangement that routes: candidates sorted by their packed area (width
    times rows), routed in that order, the first that routes wins.  Offsets matter: two latch
    cores stacked with their clock pads nearly on one x cannot take both clock phases past each other.
    The `middle` nets (the clock phases, which reach every latch) take the track nearest the cell's
    middle (a double-height cell's VDD rail), where the latch cores' clock pads are."""
    sized = []
    for k, (rows, shift) in enumerate(candidates):
        sized.append((place_rows(rows, shift) * len(rows), k, rows, shift))
    sized.sort(key=lambda t: (t[0], t[1]))
    err = None
    for area, _, rows, shift in sized:
        try:
            return compose(name, rows, nets, pins, {n: len(rows) * H / 2 for n in middle}, shift)
        except _NoTrack as e:
            err = e
    raise err


# The duplication flip-flop of the paper's Fig. 1 from its masters on, which the time-shifted
# flip-flop (Fig. 4) shares: masters L1, L2, C-element C1, slaves S1, S2, C-element C2, clock buffer.
FIG1_NETS = ["n1", "n2", "n3", "s1", "s2"]
FIG1_PINS = {"CLK": ("input", "CK", "CLK"), "Q": ("output", "C2", "Y")}


def _fig1_insts(l1_d: str, l2_d: str, l2_is_pin: bool) -> dict[str, Inst]:
    """L1 takes l1_d (always a cell pin), L2 takes l2_d (a cell pin too when l2_is_pin)."""
    core, celem = latch_core(), _lab_part("sec_celem_1")
    return dict(
        L1=Inst("L1", core, {"D": l1_d, "Q": "n1", **MASTER}, track_pins=("D",)),
        L2=Inst("L2", core, {"D": l2_d, "Q": "n2", **MASTER}, track_pins=("D",) if l2_is_pin else ()),
        C1=Inst("C1", celem, {"A": "n1", "B": "n2", "Y": "n3"}),
        S1=Inst("S1", core, {"D": "n3", "Q": "s1", **SLAVE}),
        S2=Inst("S2", core, {"D": "n3", "Q": "s2", **SLAVE}),
        C2=Inst("C2", celem, {"A": "s1", "B": "s2", "Y": "Q"}, track_pins=("Y",)),
        CK=Inst("CK", clock_buffer(), {"CLK": "CLK", "cn": "cn", "c": "c"}, track_pins=("CLK",)),
    )


def build_tsff(name: str, n: int, bypass_delay: bool = False) -> Cell:
    """Time-shifted-output flip-flop (paper Fig. 4), delay element of n inverters.  bypass_delay: the
    planted fault of Lab 6 (the delayed master takes D directly; the delay element dangles)."""
    def insts():
        return dict(dly=Inst("dly", _delay_part(n), {"A": "D", "X": "dd"}),
                    **_fig1_insts("D", "D" if bypass_delay else "dd", l2_is_pin=False))

    nets = ["c", "cn", "D"] + FIG1_NETS + ([] if bypass_delay else ["dd"])
    pins = {"D": ("input", "L1", "D"), **FIG1_PINS}
    cands = _arrangements(insts, [["dly", "L2"], ["L1"]], ["C1", "S1", "S2", "C2", "CK"])
    return _best(name, cands, nets, pins)


def build_dualff(name: str) -> Cell:
    """The duplication flip-flop (paper Fig. 1): the two copies of the data D1, D2 into masters L1
    and L2; the time-shifted flip-flop without its delay element."""
    def insts():
        return _fig1_insts("D1", "D2", l2_is_pin=True)

    pins = {"D1": ("input", "L1", "D"), "D2": ("input", "L2", "D"), **FIG1_PINS}
    # two rows (a master in each), or one row with each C-element between the latches that feed it
    cands = itertools.chain(_arrangements(insts, [["L1"], ["L2"]], ["C1", "S1", "S2", "C2", "CK"]),
                            _arrangements(insts, [["L1", "C1", "L2"]], ["S1", "C2", "S2", "CK"]))
    return _best(name, cands, ["c", "cn"] + FIG1_NETS, pins)


def build_wpff(name: str, n: int, bypass_delay: bool = False, reset: bool = False, scan: bool = False,
               scan_fault: bool = False) -> Cell:
    """The paper's proposed flip-flop (Fig. 6) with the XOR of Fig. 7, delay elements of n inverters.
    bypass_delay: the planted fault of Lab 6 (DL1 takes D1 directly; the first delay element dangles).
    reset: the active-low asynchronous RESET_B of issue 16, buffered (RESET_B -> r -> rb, the clock
    buffer's inverter pair): the masters' storage gate is a NAND2 with rb (masters read 0, so
    N5 = N6 = 1 and ERROR = 0), the slaves' a NOR2 with r (slaves read 1, so Q = 0).
    scan: the scan option of issue 16, a transmission-gate mux per data copy (tg_mux), D1' =
    SCE ? SCD : D1 into M1 and the first delay element, D2' likewise; SCE buffered once (SCE ->
    selb -> sel, the clock buffer's inverter pair).  scan_fault: the planted fault of
    tests/test_scan.py (the second mux's selects swapped: D2' = SCE ? D2 : SCD)."""
    def insts():
        celem = _lab_part("sec_celem_1")
        mcore = latch_core("nand" if reset else None)
        score = latch_core("nor") if reset else mcore
        mr = {"rst": "rb"} if reset else {}
        sr = {"rst": "r"} if reset else {}
        d1, d2 = ("d1m", "d2m") if scan else ("D1", "D2")
        i = dict(
            dly1=Inst("dly1", _delay_part(n), {"A": d1, "X": "d1d"}),
            DL1=Inst("DL1", mcore, {"D": d1 if bypass_delay else "d1d", "Q": "dl1", **MASTER, **mr}),
            M1=Inst("M1", mcore, {"D": d1, "Q": "m1", **MASTER, **mr}, track_pins=() if scan else ("D",)),
            C1=Inst("C1", celem, {"A": "m1", "B": "dl1", "Y": "N5", "YN": "N5b"}),
            S1=Inst("S1", score, {"D": "N5", "Q": "s1", **SLAVE, **sr}),
            C3=Inst("C3", celem, {"A": "s1", "B": "s2", "Y": "Q"}, track_pins=("Y",)),
            dly2=Inst("dly2", _delay_part(n), {"A": d2, "X": "d2d"}),
            DL2=Inst("DL2", mcore, {"D": "d2d", "Q": "dl2", **MASTER, **mr}),
            M2=Inst("M2", mcore, {"D": d2, "Q": "m2", **MASTER, **mr}, track_pins=() if scan else ("D",)),
            C2=Inst("C2", celem, {"A": "m2", "B": "dl2", "Y": "N6", "YN": "N6b"}),
            S2=Inst("S2", score, {"D": "N6", "Q": "s2", **SLAVE, **sr}),
            X=Inst("X", xor_part(), {"A": "N5", "A_N": "N5b", "B": "N6", "B_N": "N6b",
                                                   "X": "ERROR"}, track_pins=("X",)),
            CK=Inst("CK", clock_buffer(), {"CLK": "CLK", "cn": "cn", "c": "c"}, track_pins=("CLK",)),
        )
        if reset:
            i["RS"] = Inst("RS", clock_buffer(), {"CLK": "RESET_B", "cn": "r", "c": "rb"},
                           track_pins=("CLK",))
        if scan:
            mux = tg_mux()
            sel = {"on": "selb", "off": "sel"}          # D while SCE = 0, SCD while SCE = 1
            i["MX1"] = Inst("MX1", mux, {"D": "D1", "S": "SCD", "X": "d1m", **sel}, track_pins=("D", "S"))
            i["MX2"] = Inst("MX2", mux, {"D": "D2", "S": "SCD", "X": "d2m",
                                         **({"on": "sel", "off": "selb"} if scan_fault else sel)},
                            track_pins=("D",))
            i["SE"] = Inst("SE", clock_buffer(), {"CLK": "SCE", "cn": "selb", "c": "sel"},
                           track_pins=("CLK",))
        return i

    nets = ["c", "cn", "D1", "D2", "d2d", "m1", "dl1", "m2", "dl2",
            "N5", "N5b", "N6", "N6b", "s1", "s2"] + ([] if bypass_delay else ["d1d"])
    pins = {"D1": ("input", "M1", "D"), "D2": ("input", "M2", "D"), "CLK": ("input", "CK", "CLK"),
            "Q": ("output", "C3", "Y"), "ERROR": ("output", "X", "X")}
    floating = ["S1", "S2", "X", "C3", "CK"]
    fixed = [["dly1", "DL1", "M1", "C1"], ["dly2", "DL2", "M2", "C2"]]
    if reset:
        nets += ["rb", "r"]
        pins["RESET_B"] = ("input", "RS", "CLK")
        floating.append("RS")
    if scan:
        nets = [m for m in nets if m not in ("D1", "D2")] + ["d1m", "d2m", "SCD", "sel", "selb"]
        pins.update(D1=("input", "MX1", "D"), D2=("input", "MX2", "D"), SCD=("input", "MX1", "S"),
                    SCE=("input", "SE", "CLK"))
        floating.append("SE")
        fixed = [["MX1"] + fixed[0], ["MX2"] + fixed[1]]
    cands = _arrangements(insts, fixed, floating)
    return _best(name, cands, nets, pins)
