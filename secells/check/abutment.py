"""Abutment test arrays, built in KLayout from GDS files, signed off with the kit's DRC.

A cell that is DRC-clean alone is not yet a cell a placer can use: it must stay clean
beside copies of itself in every orientation a placer uses, and beside the kit's
cells.  Arrays are built here outside Magic (klayout.db), exactly as a placer would
put the cells: rows of height H, row r at y = r*H, even rows R0/MY, odd rows MX/R180
(an MX cell's origin at y = (r+1)*H) so that rows share their rails.

Two kinds of array:

* **self** (only our cells in `cells`): 4 rows x 5 columns.  Row 0 is
  R0 R0 MY MY R0, so side by side there are R0|R0 (right edge to left edge),
  R0|MY (right to right), MY|MY and MY|R0 (left to left).  Odd rows are the same
  with MX/R180 and permuted so that vertical neighbours meet in every pairing
  (R0 over MX, R0 over R180, MY over R180, MY over MX).  Rows 0-1 share VDD,
  rows 1-2 VSS, rows 2-3 VDD.  With several of our cells, columns cycle through them.

* **mixed** (`cells` holds kit cells, names sg13g2_*): rows where every kit cell
  sits between two of ours, kit cells and ours each in R0 and MY, so every kit
  edge meets every one of our edges; the rows above are mirrored (MX/R180) and
  rotated by one place so that kit cells stand over ours across the shared rails.
  No two kit cells abut side by side: kit arrays are not always clean by
  themselves (toolchain notes: M1.b / NW.b at some kit abutments), and an error
  there is no fault of ours.  See KIT_ONLY_NOTE for what was measured here.

Coordinates are placed in DBU of the kit GDS (0.001 um); every cell width is a
whole number of 0.48 um sites.
"""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

from secells.check import drc
from secells.paths import BUILD, gds_path
from secells.tech import pdk

ABUT_DIR = BUILD / "abutment"

KIT_PREFIX = "sg13g2_"
DEFAULT_KIT = ("sg13g2_inv_1", "sg13g2_dlhq_1")
BOUNDARY = (189, 4)
ROW_H = 3780          # DBU: one row (the kit's CoreSite height)
GAP = "__gap__"

# Measured here (kit_only_rows(DEFAULT_KIT), run_drc.py --no_density, KLayout 0.30.8):
# a row of inv_1/dlhq_1 in R0 and MY side by side, and the same three rows mirrored
# (MX/R180 above) are both DRC clean.  The kit-kit errors the toolchain notes report
# (M1.b / NW.b) were seen with other kit cells; we still keep kit cells apart in the
# mixed rows so that any error there is one of ours.
KIT_ONLY_NOTE = "inv_1/dlhq_1 kit-only rows and mirrored rows: 0 DRC errors"

# orientation name -> (klayout Trans code 0..7, shift x by W?, shift y by H?)
# Trap: kdb.Trans(int, bool, x, y) takes a rotation 0..3 and a separate mirror flag;
# passing code 4/6 there silently gives R0/R180 and the "mirrored" rows overlap the
# row below (1555 errors).  place() asserts every boundary lands where intended.
_ORIENT = {
    "R0": (0, False, False),
    "MY": (6, True, False),     # Trans.M90: x -> -x
    "MX": (4, False, True),     # Trans.M0 : y -> -y
    "R180": (2, True, True),
}
_MIRROR_ROW = {"R0": "MX", "MY": "R180", "MX": "R0", "R180": "MY"}


def is_kit(name: str) -> bool:
    return name.startswith(KIT_PREFIX)


def gds_of(cell: str) -> Path:
    """Where a cell's GDS lies: the kit library for sg13g2_*, else build/gds/<cell>.gds."""
    return pdk.KIT_GDS if is_kit(cell) else gds_path(cell)


@lru_cache(maxsize=None)
def _source(path: str):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(path)
    return ly


def boundary(ly, cell) -> tuple[int, int]:
    """(W, H) in DBU of a cell's prBoundary (189/4), which starts at (0, 0)."""
    li = ly.find_layer(*BOUNDARY)
    if li is None:
        raise ValueError(f"{cell.name}: no prBoundary {BOUNDARY}")
    box = cell.bbox_per_layer(li)
    if box.empty() or box.left != 0 or box.bottom != 0:
        raise ValueError(f"{cell.name}: prBoundary {box} does not start at (0, 0)")
    return box.width(), box.height()


class _Builder:
    def __init__(self, top: str):
        import klayout.db as kdb
        self.kdb = kdb
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(top)
        self.cells: dict[str, object] = {}
        self.size: dict[str, tuple[int, int]] = {}
        self.row_h = ROW_H

    def cell(self, name: str, path: Path | None = None):
        if name not in self.cells:
            path = Path(path or gds_of(name))
            if not path.exists():
                raise FileNotFoundError(f"{path}: no GDS for {name}")
            src = _source(str(path))
            if abs(src.dbu - self.ly.dbu) > 1e-12:
                raise ValueError(f"{path}: dbu {src.dbu}, expected {self.ly.dbu}")
            sc = src.cell(name)
            if sc is None:
                raise ValueError(f"{path}: no cell {name}")
            c = self.ly.create_cell(name)
            c.copy_tree(sc)
            self.cells[name] = c
            self.size[name] = boundary(self.ly, c)
        return self.cells[name]

    def place(self, name: str, orient: str, x: int, row: int, dx: int = 0, dy: int = 0) -> int:
        """Place `name` with its boundary's lower left at (x, row*H); return its width."""
        kdb = self.kdb
        c = self.cell(name)
        w, h = self.size[name]
        code, sx, sy = _ORIENT[orient]
        y0 = row * self.row_h        # rows are one site high; a double-height cell spans two
        t = kdb.Trans(code % 4, code >= 4, x + (w if sx else 0) + dx, y0 + (h if sy else 0) + dy)
        self.top.insert(kdb.CellInstArray(c.cell_index(), t))
        # the boundary must land where asked: a wrong transformation is a silent overlap
        li = self.ly.find_layer(*BOUNDARY)
        got = c.bbox_per_layer(li).transformed(t)
        want = kdb.Box(x + dx, y0 + dy, x + dx + w, y0 + dy + h)
        assert got == want, (name, orient, got, want)
        return w

    def row(self, r: int, seq: list[tuple[str, str]], perturb: dict | None = None) -> None:
        """Cells left to right; a (GAP, width in DBU) entry leaves room (a double-height cell
        of the row below reaches up there)."""
        x = 0
        for col, (name, orient) in enumerate(seq):
            if name == GAP:
                x += orient
                continue
            dx, dy = (perturb or {}).get((r, col), (0, 0))
            x += self.place(name, orient, x, r, dx, dy)

    def write(self, out: Path) -> str:
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(out))
        return self.top.name


def _self_rows(ours: list[str]) -> list[list[tuple[str, str]]]:
    pat0 = ["R0", "R0", "MY", "MY", "R0"]
    pat1 = ["MX", "R180", "R180", "MX", "MX"]     # under R0,R0,MY,MY,R0: every vertical pairing
    ncol = max(5, len(ours) * 2 + 1)
    rows = []
    for r in range(4):
        pat = pat0 if r % 2 == 0 else pat1
        rows.append([(ours[(c + r) % len(ours)], pat[c % 5]) for c in range(ncol)])
    return rows


def _mixed_rows(ours: list[str], kit: list[str]) -> list[list[tuple[str, str]]]:
    # every kit cell in R0 and MY, each between two of ours, ours alternating R0/MY
    row0: list[tuple[str, str]] = []
    i = 0
    for korient in ("R0", "MY"):
        for k in kit:
            row0.append((ours[i % len(ours)], "R0" if i % 2 == 0 else "MY"))
            row0.append((k, korient))
            i += 1
    row0.append((ours[i % len(ours)], "R0" if i % 2 == 0 else "MY"))
    # (our R0 | kit R0 | our MY | kit R0 | our R0 | kit MY | our MY | kit MY | our R0):
    # every kit left/right edge meets one of our left and right edges.
    rows = [row0]
    for r in (1, 2):
        prev = rows[-1]
        rot = prev[1:] + prev[:1]        # rotate by one: kit over ours, ours over kit
        # keep kit cells away from each other in the row: rotation of an alternating
        # sequence of odd length puts two of ours together at the wrap, never two kit cells
        rows.append([(n, _MIRROR_ROW[o]) for n, o in rot])
    return rows


def rows_for(cells: list[str], kit: list[str] | None = None) -> list[list[tuple[str, str]]]:
    ours = [c for c in cells if not is_kit(c)]
    kits = [c for c in cells if is_kit(c)] if kit is None else list(kit)
    if not ours:
        raise ValueError("abutment arrays need at least one of our cells")
    return _mixed_rows(ours, kits) if kits else _self_rows(ours)


def top_name(cells: list[str], suffix: str = "") -> str:
    ours = [c for c in cells if not is_kit(c)]
    kind = "mixed" if any(is_kit(c) for c in cells) else "self"
    return f"abut_{kind}_{'_'.join(ours)}{suffix}"


def build_array(cells: list[str], out_gds, perturb: dict | None = None, top: str | None = None,
                rows: list[list[tuple[str, str]]] | None = None) -> str:
    """Write an abutment array of `cells` to out_gds; return the top cell's name.

    Only our cells: the self array.  Any kit cell (sg13g2_*) in `cells`: the mixed
    array with those kit cells.  `perturb` {(row, col): (dx, dy) in DBU} moves single
    copies (negative controls); `rows` gives the placement explicitly.
    """
    b = _Builder(top or top_name(cells, "_perturbed" if perturb else ""))
    for r, seq in enumerate(rows or rows_for(cells)):
        b.row(r, seq, perturb)
    return b.write(out_gds)


def check(cells: list[str], perturb: dict | None = None, top: str | None = None,
          rows: list[list[tuple[str, str]]] | None = None) -> drc.DrcResult:
    """Build the array of `cells` under build/abutment/<top>/ and run the kit's DRC on it."""
    top = top or top_name(cells, "_perturbed" if perturb else "")
    d = ABUT_DIR / top
    gds = d / f"{top}.gds"
    build_array(cells, gds, perturb=perturb, top=top, rows=rows)
    return drc.run(gds, top, d / "drc")


def cell_rows(cell: str, kit: list[str] = DEFAULT_KIT) -> list[list[tuple[str, str]]]:
    """One cell's whole abutment test in one array: its self rows, then its rows with kit cells.

    Four self rows keep the placer's parity, so the mixed rows start on an even (R0/MY) row."""
    return _self_rows([cell]) + _mixed_rows([cell], list(kit))


def check_cell(cell: str, kit: list[str] = DEFAULT_KIT) -> drc.DrcResult:
    """Self and mixed abutment of one cell, in one array and one DRC run."""
    rows = double_rows(cell, kit) if rows_of(cell) == 2 else cell_rows(cell, kit)
    return check([cell, *kit], top=f"abut_{cell}", rows=rows)


def check_cells(cells: list[str], kit: list[str] = DEFAULT_KIT) -> dict[str, drc.DrcResult]:
    """check_cell for many cells in one DRC run (a gallery of their arrays)."""
    arrays = {}
    for cell in cells:
        rows = double_rows(cell, kit) if rows_of(cell) == 2 else cell_rows(cell, kit)
        top = f"abut_{cell}"
        gds = ABUT_DIR / top / f"{top}.gds"
        build_array([cell, *kit], gds, top=top, rows=rows)
        arrays[cell] = gds
    return drc.run_gallery(arrays, ABUT_DIR / "gallery")


def check_all(ours: list[str], kit: list[str] = DEFAULT_KIT) -> dict[str, drc.DrcResult]:
    """Self array and mixed array of our cells, DRC run in parallel processes."""
    jobs = {"self": list(ours), "mixed": list(ours) + list(kit)}
    with ThreadPoolExecutor(len(jobs)) as ex:
        futs = {k: ex.submit(check, v) for k, v in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


# ---------------------------------------------------------------- double-height cells
def rows_of(cell: str) -> int:
    """1 for a row cell, 2 for a double-height cell (from its prBoundary)."""
    b = _Builder("probe")
    b.cell(cell)
    return round(b.size[cell][1] / ROW_H)


def _pair_rows(pair: list[tuple], width: dict[str, int]) -> list[list[tuple]]:
    """Two placer rows from columns: ("D", cell, orient) a double-height cell over both rows,
    ("S", (cell, orient), (cell, orient)) a row cell in each (the same cell: equal widths)."""
    lo, hi = [], []
    for col in pair:
        if col[0] == "D":
            lo.append((col[1], col[2]))
            hi.append((GAP, width[col[1]]))
        else:
            lo.append(col[1])
            hi.append(col[2])
    return [lo, hi]


def double_rows(cell: str, kit: list[str] = DEFAULT_KIT) -> list[list[tuple]]:
    """The abutment array of a double-height cell (VSS - VDD - VSS: it sits on even rows, in
    any of R0, MY, MX, R180).  Rows 0-3: copies of the cell side by side in every left/right
    pairing, and stacked on each other across the shared VSS rail in every up/down pairing.
    Rows 4-7: the cell between kit row cells (each kit cell in R0 and MY below, MX and R180 in
    the row above, so kit cells meet both halves of both our edges), then the same rotated by
    one column so that kit cells stand on our top edge and we stand on theirs."""
    b = _Builder("probe")
    width = {c: b.size[c][0] for c in [cell, *kit] if b.cell(c) is not None}
    D = lambda o: ("D", cell, o)                                   # noqa: E731
    S = lambda k, o: ("S", (k, o), (k, _MIRROR_ROW[o]))           # noqa: E731
    p0 = [D("R0"), D("R0"), D("MY"), D("MY"), D("R0")]
    p1 = [D("MX"), D("R180"), D("R180"), D("MX"), D("MX")]
    p2 = []
    i = 0
    for korient in ("R0", "MY"):
        for k in kit:
            p2 += [D("R0" if i % 2 == 0 else "MY"), S(k, korient)]
            i += 1
    p2.append(D("R0" if i % 2 == 0 else "MY"))
    flip = {"R0": "MX", "MY": "R180"}
    p3 = [(c[0], c[1], flip[c[2]]) if c[0] == "D" else c for c in p2[1:] + p2[:1]]
    rows = []
    for pair in (p0, p1, p2, p3):
        rows += _pair_rows(pair, width)
    return rows


def kit_only_rows(kit: list[str]) -> list[list[tuple[str, str]]]:
    """Kit cells alone in the same scheme (for the record: are the kit's own abutments clean?)."""
    seq = []
    for o in ("R0", "MY"):
        for k in kit:
            seq.append((k, o))
    seq.append((kit[0], "R0"))
    rows = [seq]
    for _ in (1, 2):
        prev = rows[-1]
        rows.append([(n, _MIRROR_ROW[o]) for n, o in prev[1:] + prev[:1]])
    return rows


# ------------------------------------------------------------------ the kit's own QA arrangement
# As the kit's libs.qa/stdcells/check_abutment.py arranges its cells (read, not copied or run: it
# writes into the kit): for each cell under test T and each neighbour N (T itself included), a pair
# of rows: N | T | N all in R0, and above it, sharing its top rail, N in R180 | T mirrored (MX) |
# N in R180.  Pairs are stacked (the MX row's top rail is the next pair's bottom rail), one block
# of pairs per T, the blocks side by side with a gap no rule reaches across.
QA_GAP_UM = 5.0


def competitors(ours: list[str]) -> list[str]:
    """The kit cells our cells compete with (cell.toml kit_counterpart), and the DEFAULT_KIT ones."""
    from secells.draw import cells
    out = set(DEFAULT_KIT)
    for c in ours:
        k = cells.info(c).meta.get("kit_counterpart")
        if k:
            out.add(k)
    return sorted(out)


def qa_placements(tested: list[str], neighbours: list[str], widths: dict[str, int], h: int,
                  gap: int) -> list[tuple[str, str, int, int, str, str]]:
    """[(cell, orient, x, row, tested, neighbour)]: boundary lower-left at (x, row*h) in DBU."""
    out, xt = [], 0
    for t in tested:
        wt = widths[t]
        left = max(widths[n] for n in neighbours)
        x0 = xt + left                        # T's origin: room for the widest left neighbour
        for i, n in enumerate(neighbours):
            wn = widths[n]
            out += [(n, "R0", x0 - wn, 2 * i, t, n), (t, "R0", x0, 2 * i, t, n), (n, "R0", x0 + wt, 2 * i, t, n),
                    (n, "R180", x0 - wn, 2 * i + 1, t, n), (t, "MX", x0, 2 * i + 1, t, n),
                    (n, "R180", x0 + wt, 2 * i + 1, t, n)]
        xt = x0 + wt + left + gap
    return out


def build_qa(tested: list[str], neighbours: list[str], out_gds, top: str = "abut_qa",
             perturb: dict | None = None) -> tuple[str, list]:
    """Write the kit-style abutment array; `perturb` {(tested, neighbour): (dx, dy) DBU} moves the
    tested cell of that pair in its R0 row (negative control).  Returns (top, placements)."""
    b = _Builder(top)
    for c in {*tested, *neighbours}:
        b.cell(c)
    widths = {c: b.size[c][0] for c in b.size}
    h = b.size[tested[0]][1]
    skipped = [c for c in b.size if b.size[c][1] != h]
    if skipped:
        raise ValueError(f"not row cells of height {h * b.ly.dbu:g} um: {skipped}")
    pl = qa_placements(tested, neighbours, widths, h, int(round(QA_GAP_UM / b.ly.dbu)))
    for name, orient, x, row, t, n in pl:
        dx, dy = (perturb or {}).get((t, n), (0, 0)) if (name == t and orient == "R0") else (0, 0)
        b.place(name, orient, x, row, dx, dy)
    b.write(out_gds)
    return top, pl


def check_qa(tested: list[str], neighbours: list[str] | None = None, perturb: dict | None = None,
             top: str = "abut_qa") -> drc.DrcResult:
    """Every tested cell against every neighbour (our cells and their kit competitors by default),
    in the kit's QA arrangement, signed off with run_drc.py --no_density (one run)."""
    neighbours = neighbours or sorted(set(tested)) + competitors(tested)
    d = ABUT_DIR / top
    build_qa(tested, neighbours, d / f"{top}.gds", top, perturb)
    return drc.run(d / f"{top}.gds", top, d / "drc")


if __name__ == "__main__":
    names = sys.argv[1:] or ["sec_tglat_1"]
    for kind, res in check_all(names).items():
        print(kind, res.summary())
