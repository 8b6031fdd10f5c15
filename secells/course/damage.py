"""Damaged copies of a cell's GDS, to prove each check can fail (negative controls).

Each function reads a good GDS, applies one fault with KLayout, writes the copy
and returns its path.  The faults are those CI must catch: a spacing cut below
its rule, the only contact of a node removed, two inputs swapped, an inner node
cut, a pin moved off the Metal2 track grid.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from secells.tech.rules import R

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
M1_PIN, M1_TEXT = (8, 2), (8, 25)


def _load(gds: Path, top: str):
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    return ly, cell


def _li(ly, ld):
    return ly.layer(*ld)


def _save(ly, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _um(ly, v: float) -> int:
    return int(round(v / ly.dbu))


def spacing_cut(gds: Path, top: str, out: Path) -> Path:
    """A Metal1 stub placed M1.b minus two grid steps beside a signal pin's Metal1."""
    ly, cell = _load(gds, top)
    pins = kdb.Region(cell.shapes(_li(ly, M1_PIN)))
    m1 = kdb.Region(cell.shapes(_li(ly, METAL1))).merged()
    power = kdb.Region()          # the rails (and their straps), by their labels
    for s in cell.shapes(_li(ly, M1_TEXT)).each():
        if s.is_text() and s.text_string in ("VDD", "VSS"):
            power.insert(kdb.Box(s.text.x - 1, s.text.y - 1, s.text.x + 1, s.text.y + 1))
    target = None
    for poly in m1.each():
        if kdb.Region(poly).interacting(power).is_empty() and not (kdb.Region(poly) & pins).is_empty():
            target = poly.bbox()
            break
    if target is None:
        raise ValueError(f"{gds}: no signal pin Metal1 to damage")
    gap = _um(ly, R["M1.b"]) - 2 * _um(ly, 0.005)
    w = _um(ly, R["M1.a"])
    mid = (target.bottom + target.top) // 2
    stub = kdb.Box(target.left - gap - w, mid - 2 * w, target.left - gap, mid + 2 * w)
    cell.shapes(_li(ly, METAL1)).insert(stub)
    return _save(ly, out)


def remove_only_contact(gds: Path, top: str, out: Path, net_hint: str = "poly") -> Path:
    """Remove a poly contact that is the only contact of its gate: the first whose GatPoly polygon
    has no other contact, so the gate node loses its only connection to Metal1 (checked)."""
    ly, cell = _load(gds, top)
    poly = _region(ly, cell, GATPOLY)
    activ = _region(ly, cell, ACTIV)
    shapes = cell.shapes(_li(ly, CONT))
    for s in sorted(shapes.each(), key=lambda s: (s.bbox().left, s.bbox().bottom)):
        r = kdb.Region(s.bbox())
        if (r & poly).is_empty() or not (r & activ).is_empty():
            continue
        gate = poly.interacting(r)
        cuts = _region(ly, cell, CONT).interacting(gate) - activ
        if cuts.count() != 1:
            continue                       # the gate has another contact: removing one cuts nothing
        shapes.erase(s)
        if not node_of(ly, cell, POLY_NET, gate)[METAL1].is_empty():
            raise ValueError(f"{gds}: the gate still reaches Metal1 after its contact was removed")
        return _save(ly, out)
    raise ValueError(f"{gds}: no poly contact that is its gate's only one")


# ---------------------------------------------------------------- connectivity (for the checks above)
POLY_NET, DIFF = "poly", "diff"


def _conductors(ly, cell) -> dict:
    activ, poly = _region(ly, cell, ACTIV), _region(ly, cell, GATPOLY)
    return {METAL1: _region(ly, cell, METAL1), METAL2: _region(ly, cell, METAL2), POLY_NET: poly,
            DIFF: (activ - poly).merged(), "via": _region(ly, cell, VIA1), "cont": _region(ly, cell, CONT)}


def node_of(ly, cell, layer, seed: kdb.Region) -> dict:
    """The node (electrical net) reaching `seed` on `layer`: {layer: Region} over Metal1, Metal2,
    GatPoly and diffusion, joined by Via1 (Metal1-Metal2) and Cont (Metal1-poly, Metal1-diffusion)."""
    c = _conductors(ly, cell)
    net = {k: kdb.Region() for k in (METAL1, METAL2, POLY_NET, DIFF)}
    net[layer] = c[layer].interacting(seed)
    while True:
        m1 = net[METAL1] + c[METAL1].interacting(c["via"].interacting(net[METAL2])) \
            + c[METAL1].interacting(c["cont"].interacting(net[POLY_NET] + net[DIFF]))
        m2 = net[METAL2] + c[METAL2].interacting(c["via"].interacting(net[METAL1]))
        cuts = c["cont"].interacting(net[METAL1])
        po = net[POLY_NET] + c[POLY_NET].interacting(cuts)
        di = net[DIFF] + c[DIFF].interacting(cuts)
        new = {METAL1: m1.merged(), METAL2: m2.merged(), POLY_NET: po.merged(), DIFF: di.merged()}
        if all(new[k].count() == net[k].count() for k in net):
            return new
        net = new


def is_internal(ly, cell, node: dict) -> bool:
    """No pin shape, pin label or rail on the node's Metal1 or Metal2."""
    pins = _region(ly, cell, M1_PIN)
    for s in cell.shapes(_li(ly, M1_TEXT)).each():
        if s.is_text():
            pins.insert(kdb.Box(s.text.x - 1, s.text.y - 1, s.text.x + 1, s.text.y + 1))
    return node[METAL1].interacting(pins).is_empty() and node[METAL2].interacting(pins).is_empty()


def swap_pins(gds: Path, top: str, out: Path, a: str, b: str) -> Path:
    """Swap the labels (and pin shapes) of two pins."""
    ly, cell = _load(gds, top)
    found = set()
    for ld in (M1_TEXT, M1_PIN, METAL1):
        shapes = cell.shapes(_li(ly, ld))
        for s in list(shapes.each()):
            if s.is_text() and s.text_string in (a, b):
                t = s.text
                t.string = b if s.text_string == a else a
                found.add(s.text_string)
                s.text = t
    if found != {a, b}:
        raise ValueError(f"{gds}: labels {a}, {b} not both found (found {sorted(found)})")
    return _save(ly, out)


def cut_inner_node(gds: Path, top: str, out: Path) -> Path:
    """Cut an inner node in two: remove a Via1 that is the only join between an internal node's
    Metal1 and Metal2 (no pin, label or rail on the node), checked by tracing the node before and
    after; a cell with no such via: a Metal1 cut (_cut_m1), checked the same way."""
    ly, cell = _load(gds, top)
    shapes = cell.shapes(_li(ly, VIA1))
    for v in sorted(shapes.each(), key=lambda s: (s.bbox().left, s.bbox().bottom)):
        via = kdb.Region(v.bbox())
        m1 = _region(ly, cell, METAL1).interacting(via)
        m2 = _region(ly, cell, METAL2).interacting(via)
        if m1.is_empty() or m2.is_empty() or not is_internal(ly, cell, node_of(ly, cell, METAL1, m1)):
            continue
        shapes.erase(v)
        if node_of(ly, cell, METAL1, m1)[METAL2].interacting(m2).is_empty():
            return _save(ly, out)
        shapes.insert(v.bbox())            # another via (or path) joins them: not this one
    return _cut_m1(ly, cell, gds, out)


def _cut_m1(ly, cell, gds, out):
    """A Metal1 cut: an internal Metal1 net (no pin, label or rail) cut in two, each side keeping a
    contact and the two sides no longer joined by any path (traced after the cut).

    The slot is M1.b wide and leaves every contact's landing whole."""
    m1 = _region(ly, cell, METAL1)
    cont = _region(ly, cell, CONT)
    nets = [kdb.Region(p) for p in m1.each()]
    nets = [n for n in nets if is_internal(ly, cell, node_of(ly, cell, METAL1, n))]
    slot_w, step = _um(ly, R["M1.b"]), _um(ly, 0.01)
    for metal in nets:
        cuts = cont.interacting(metal)
        if cuts.count() < 2:
            continue
        bb = metal.bbox()
        for vertical in (True, False):
            a, b = (bb.left, bb.right) if vertical else (bb.bottom, bb.top)
            for c in range(a, b, step):
                slot = kdb.Region(kdb.Box(c, bb.bottom, c + slot_w, bb.top) if vertical else
                                  kdb.Box(bb.left, c, bb.right, c + slot_w))
                rest = metal - slot
                if not (cuts - rest).is_empty():
                    continue
                pieces = [kdb.Region(p) for p in rest.each() if not kdb.Region(p).interacting(cuts).is_empty()]
                if len(pieces) < 2:
                    continue
                _replace_layer(ly, cell, METAL1, m1 - (slot & metal))
                if node_of(ly, cell, METAL1, pieces[0])[METAL1].interacting(pieces[1]).is_empty():
                    return _save(ly, out)
                _replace_layer(ly, cell, METAL1, m1)       # rejoined elsewhere: try another slot
    return _cut_diffusion(ly, cell, gds, out)


def _cut_diffusion(ly, cell, gds, out):
    """No internal Metal1 node: cut the diffusion node between two series transistors (a piece of
    Activ between two gates with no contact, so reaching no Metal1) across its middle, so each
    transistor keeps its own side and the two sides are no longer one node (traced after)."""
    activ, poly = _region(ly, cell, ACTIV), _region(ly, cell, GATPOLY)
    cont = _region(ly, cell, CONT)
    gates = (activ & poly).merged()
    for piece in sorted((activ - poly).merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        pr = kdb.Region(piece)
        if not pr.interacting(cont).is_empty() or gates.interacting(pr.sized(1)).count() != 2:
            continue
        bb = pr.bbox()
        w = max(_um(ly, 0.01), bb.width() // 5)
        mid = (bb.left + bb.right) // 2
        slot = kdb.Region(kdb.Box(mid - w // 2, bb.bottom, mid + w // 2, bb.top))
        sides = [kdb.Region(p) for p in (pr - slot).each()]
        if len(sides) != 2:
            continue
        _replace_layer(ly, cell, ACTIV, activ - slot)
        if node_of(ly, cell, DIFF, sides[0])[DIFF].interacting(sides[1]).is_empty():
            return _save(ly, out)
        _replace_layer(ly, cell, ACTIV, activ)
    raise ValueError(f"{gds}: no internal node that one cut splits")


def move_pin_off_grid(gds: Path, top: str, out: Path, pin: str, dx: float) -> Path:
    """Shift a pin's label and Metal1 pin shape by dx (off the Metal2 track grid)."""
    ly, cell = _load(gds, top)
    d = _um(ly, dx)
    hit = False
    for ld in (M1_TEXT, M1_PIN):
        shapes = cell.shapes(_li(ly, ld))
        for s in list(shapes.each()):
            if s.is_text() and s.text_string == pin:
                s.transform(kdb.Trans(d, 0))
                hit = True
    if not hit:
        raise ValueError(f"{gds}: no pin {pin}")
    return _save(ly, out)


# ---------------------------------------------------------------- faults planted for the lab graders
def _region(ly, cell, ld) -> kdb.Region:
    return kdb.Region(cell.shapes(_li(ly, ld))).merged()


def _pin_metal(ly, cell, pin: str) -> kdb.Region:
    """The Metal1 polygons under the pin's label (through its 8/2 pin shape)."""
    texts = [s.text for s in cell.shapes(_li(ly, M1_TEXT)).each() if s.is_text() and s.text_string == pin]
    if not texts:
        raise ValueError(f"{cell.name}: no pin {pin}")
    probe = kdb.Region()
    for t in texts:
        probe.insert(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
    shapes = kdb.Region(cell.shapes(_li(ly, M1_PIN))).interacting(probe)
    return _region(ly, cell, METAL1).interacting(shapes if not shapes.is_empty() else probe)


def move_pin_metal(gds: Path, top: str, out: Path, pin: str, dx: float) -> Path:
    """Move a pin off the Metal2 track grid: its Metal1, pin shape and label all shift by dx um."""
    ly, cell = _load(gds, top)
    metal = _pin_metal(ly, cell, pin)
    t = kdb.Trans(_um(ly, dx), 0)
    moved = 0
    for ld in (METAL1, M1_PIN, M1_TEXT):
        shapes = cell.shapes(_li(ly, ld))
        for s in list(shapes.each()):
            hit = s.text_string == pin if s.is_text() else \
                not metal.interacting(kdb.Region(s.polygon)).is_empty()
            if hit:
                s.transform(t)
                moved += 1
    if moved < 2:
        raise ValueError(f"{gds}: pin {pin}: nothing moved")
    return _save(ly, out)


def _replace_layer(ly, cell, ld, region: kdb.Region) -> None:
    shapes = cell.shapes(_li(ly, ld))
    shapes.clear()
    shapes.insert(region)


def cut_pin_from_gate(gds: Path, top: str, out: Path, pin: str) -> Path:
    """Cut the Metal1 between a pin and the gate contact(s) it drives (e.g. the keeper's
    inner node: the outside inverter's output no longer reaches the inside inverter's gate).

    A slot M1.b wide is cut across the pin's net where it separates every poly contact of
    the net from the pin shape; ValueError if no such slot exists."""
    ly, cell = _load(gds, top)
    metal = _pin_metal(ly, cell, pin)
    pinshape = kdb.Region(cell.shapes(_li(ly, M1_PIN))).interacting(metal)
    cont = _region(ly, cell, CONT).interacting(metal)
    gates = cont.interacting(_region(ly, cell, GATPOLY)).not_interacting(_region(ly, cell, ACTIV))
    if gates.is_empty():
        raise ValueError(f"{gds}: pin {pin} drives no gate contact in Metal1")
    slot_w = _um(ly, R["M1.b"])
    bb, step = metal.bbox(), _um(ly, 0.01)
    for vertical in (True, False):
        lo, hi = (bb.left, bb.right) if vertical else (bb.bottom, bb.top)
        for c in range(lo, hi, step):
            slot = kdb.Box(c, bb.bottom, c + slot_w, bb.top) if vertical else \
                kdb.Box(bb.left, c, bb.right, c + slot_w)
            rest = metal - kdb.Region(slot)
            if not (gates - rest).is_empty():
                continue                      # the slot would eat a contact's landing
            with_pin = rest.interacting(pinshape)
            if with_pin.is_empty() or not with_pin.interacting(gates).is_empty():
                continue                      # the pin still reaches a gate (or lost its metal)
            m1 = _region(ly, cell, METAL1) - (kdb.Region(slot) & metal)
            _replace_layer(ly, cell, METAL1, m1)
            return _save(ly, out)
    raise ValueError(f"{gds}: no single cut separates pin {pin} from its gate contacts")


def cut_gate_via(gds: Path, top: str, out: Path) -> Path:
    """A gate cut from its net: remove the first Via1 (by position) whose Metal1 island holds
    gate contacts only (no diffusion contact, no pin, no other Via1), so the gate floats (e.g. the
    DICE latch's interlock: one ring node no longer reaches the transistor it gates); checked by
    tracing the gate's node after the cut."""
    ly, cell = _load(gds, top)
    m1, activ, poly = _region(ly, cell, METAL1), _region(ly, cell, ACTIV), _region(ly, cell, GATPOLY)
    cont, vias = _region(ly, cell, CONT), _region(ly, cell, VIA1)
    shapes = cell.shapes(_li(ly, VIA1))
    for v in sorted(shapes.each(), key=lambda s: (s.bbox().left, s.bbox().bottom)):
        island = m1.interacting(kdb.Region(v.bbox()))
        cuts = cont.interacting(island)
        if island.is_empty() or cuts.is_empty() or not cuts.interacting(activ).is_empty() \
                or cuts.interacting(poly).is_empty() or vias.interacting(island).count() != 1 \
                or not is_internal(ly, cell, {METAL1: island, METAL2: kdb.Region()}):
            continue
        shapes.erase(v)
        node = node_of(ly, cell, METAL1, island)
        if not node[METAL2].is_empty() or not node[DIFF].is_empty():
            raise ValueError(f"{gds}: the gate still reaches its net after the via was removed")
        return _save(ly, out)
    raise ValueError(f"{gds}: no gate reached through a single Via1")


def bypass_delay(gds: Path, top: str, out: Path, a: str = "A", x: str = "X") -> Path:
    """The delay element bypassed: A drives the last two stages directly.

    The gate net of the last-but-one stage (found by walking back from X: drain contacts,
    their diffusion, the gate crossing it, its poly contact's Metal1) loses its own driver (the diffusion contacts under its
    Metal1 are removed), and a Metal2 strap with a Via1 at each end wires A to it, on a
    horizontal track where both have a legal on-grid Via1 position.  A and X stay separate
    ports; tau drops to about two stages."""
    from secells.check import pinaccess
    ly, cell = _load(gds, top)
    activ, poly, cont = (_region(ly, cell, ld) for ld in (ACTIV, GATPOLY, CONT))
    m1 = _region(ly, cell, METAL1)
    def input_net(out_m1: kdb.Region) -> kdb.Region:
        """Metal1 of the gate net of the inverter whose drains out_m1 contacts."""
        drains = cont.interacting(out_m1) & activ
        gate_poly = poly.interacting(activ.interacting(drains))
        xc = drains.bbox().center().x
        gates = sorted(gate_poly.each(), key=lambda g: abs(g.bbox().center().x - xc))
        if not gates:
            raise ValueError(f"{gds}: no gate beside {out_m1.bbox()}")
        pc = cont.interacting(kdb.Region(gates[0])).not_interacting(activ)
        found = m1.interacting(pc)
        if found.is_empty() or not (found & out_m1).is_empty():
            raise ValueError(f"{gds}: no gate net found beside {out_m1.bbox()}")
        return found

    # two stages back from X, so that X keeps A's polarity
    net = input_net(input_net(_pin_metal(ly, cell, x)))
    acc = pinaccess.count(gds, top, {a: _pin_metal(ly, cell, a)})[a]
    if not acc:
        raise ValueError(f"{gds}: pin {a} has no legal Via1 position for the strap")
    xa, ya = acc[0]
    xa, ya = _um(ly, xa), _um(ly, ya)
    # the net's tallest piece of Metal1; the via sits on it level with A's via if it can
    boxes = [t.bbox() for p in net.each() for t in p.decompose_trapezoids(kdb.Polygon.TD_vtrapezoids)]
    piece = max(boxes, key=lambda b: (b.height(), b.width()))
    half = _um(ly, R["V1.a"]) // 2
    xn = piece.center().x
    yn = min(max(ya, piece.bottom + half), piece.top - half)
    shapes = cell.shapes(_li(ly, CONT))
    removed = 0
    for s in list(shapes.each()):
        r = kdb.Region(s.bbox())
        if not (r & net).is_empty() and not (r & activ).is_empty():
            shapes.erase(s)
            removed += 1
    if not removed:
        raise ValueError(f"{gds}: no driver contacts on the output stage's gate net")
    enc, enc1, m1enc = _um(ly, R["Mn.c"]), _um(ly, R["Mn.c1"]), _um(ly, R["V1.c1"])
    for cx, cy in ((xa, ya), (xn, yn)):
        cell.shapes(_li(ly, VIA1)).insert(kdb.Box(cx - half, cy - half, cx + half, cy + half))
    pad = half + m1enc
    cell.shapes(_li(ly, METAL1)).insert(kdb.Box(xn - pad, yn - pad, xn + pad, yn + pad))
    m2 = cell.shapes(_li(ly, METAL2))
    x1, x2 = sorted((xa, xn))
    m2.insert(kdb.Box(x1 - half - enc1, ya - half - enc, x2 + half + enc1, ya + half + enc))
    y1, y2 = sorted((ya, yn))
    m2.insert(kdb.Box(xn - half - enc, y1 - half - enc1, xn + half + enc, y2 + half + enc1))
    return _save(ly, out)


def bypass_capstone_delay(cell: str, out_dir: Path) -> Path:
    """Lab 6's planted fault: the capstone flip-flop redrawn with its (first) delay element bypassed
    (the delayed master latch takes the data pin directly; the delay element dangles).  The same
    generator draws it as the reference, so only the fault differs; out_dir/gds/<cell>.gds."""
    from secells.draw import capstone, cells, magic
    info = cells.info(cell)
    n = int(info.meta["pulse"]["delay"].removeprefix("sec_dly").removesuffix("_1"))
    build = capstone.build_wpff if "D1" in info.pins else capstone.build_tsff
    return magic.write_gds(build(cell, n, bypass_delay=True), Path(out_dir))


# ---------------------------------------------------------------- netlists
def remove_device(netlist: Path, cell: str, device: str, out: Path) -> Path:
    """A copy of an extracted netlist without the transistor(s) of the cell's CDL `device`: the
    extracted devices of its model on its gate net between its source/drain nets (matched to the
    CDL's names by secells.netlist.netmap; all fingers), e.g. one latch's reset transistor."""
    import re
    from secells.draw import cells
    from secells.netlist import cdl, netmap
    info = cells.info(cell)
    sch = cdl.parse(info.cdl)
    d = next((x for x in sch.devices if x.name == device), None)
    if d is None:
        raise ValueError(f"{info.cdl}: no device {device}")
    lay = netmap.from_spice(netlist, cell)
    name = netmap.match(netmap.from_cdl(info.cdl), lay, f"{info.cdl} against {netlist}")
    net_of = {node: n for n, nodes in lay.nets.items() for node in nodes}
    want = (d.model, name[d.g], tuple(sorted((name[d.d], name[d.s]))))
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    kept, hits = [], 0
    for line in text.splitlines():
        f = line.split()
        if (len(f) >= 6 and f[0][:1].upper() == "X" and f[5] == want[0] and net_of.get(f[2]) == want[1]
                and tuple(sorted((net_of.get(f[1]), net_of.get(f[3])))) == want[2]):
            hits += 1
            continue
        kept.append(line)
    if not hits:
        raise ValueError(f"{netlist}: no transistor of {cell}'s {device} found")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(kept) + "\n")
    return out


# ---------------------------------------------------------------- Liberty
def halve_liberty_delay(lib: Path, cell: str, out: Path, table: str = "cell_rise") -> Path:
    """A copy of a Liberty file with every value of the cell's `table` groups halved."""
    import re
    text = Path(lib).read_text()
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if not m:
        raise ValueError(f"{lib}: no cell {cell}")
    nxt = re.compile(r"\n\s*cell\s*\(").search(text, m.end())
    end = nxt.start() if nxt else len(text)
    pat = re.compile(rf"\b{table}\s*\([^)]*\)\s*\{{[^}}]*?\bvalues\s*\((.*?)\)\s*;", re.S)
    num = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")
    parts, pos, hits = [], m.end(), 0
    for t in pat.finditer(text, m.end(), end):
        parts += [text[pos:t.start(1)], num.sub(lambda n: f"{float(n.group(0)) / 2:.6g}", t.group(1))]
        pos, hits = t.end(1), hits + 1
    if not hits:
        raise ValueError(f"{lib}: cell {cell} has no {table} table")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:m.end()] + "".join(parts) + text[pos:])
    return out
