"""The row template every cell is drawn in: sg13g2_stdcell rows.

Every value is computed here from the kit's named rules (rules.R), its tech-LEF
routing grid and its CoreSite, never typed in.  The only two values taken from
the kit's cells rather than from a rule are the NWell and pSD edges inside the
row: the rules only bound them, and they must *equal* the kit's so that wells
and implants merge when our cells abut the kit's.  They are measured from the
kit's own sg13g2_inv_1 and checked against the rules in tests/test_template.py.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from secells.tech import pdk
from secells.tech.rules import R, core_site, manufacturing_grid, routing_layer

GRID = manufacturing_grid()


def snap(v: float) -> float:
    """Round to the manufacturing grid (0.005 um)."""
    return round(round(v / GRID) * GRID, 4)


def snap_up(v: float) -> float:
    import math
    return round(math.ceil(v / GRID - 1e-6) * GRID, 4)


@lru_cache(maxsize=1)
def _kit_edges() -> tuple[float, float]:
    """(NWell bottom, pSD bottom over the pMOS) of the kit's sg13g2_inv_1, in um."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(pdk.KIT_GDS))
    cell = ly.cell("sg13g2_inv_1")
    dbu = ly.dbu

    def lowest_above_mid(layer: int, datatype: int) -> float:
        li = ly.find_layer(layer, datatype)
        region = kdb.Region(cell.begin_shapes_rec(li))
        mid = core_site()[1] / 2 / dbu
        return min(p.bbox().bottom for p in region.each() if p.bbox().top > mid) * dbu

    return lowest_above_mid(31, 0), lowest_above_mid(14, 0)


@dataclass(frozen=True)
class Template:
    site_width: float
    row_height: float
    m1_pitch: float
    m1_offset: float
    m2_pitch: float
    m2_offset: float
    gate_length: float
    # rails and ties
    tie_half: float          # half height of the tie Activ strips on the row edges
    rail_half: float         # half width of the Metal1 rails
    psd_tie_half: float      # half height of the pSD strip over the substrate tie
    psd_overhang: float      # pSD past the left/right cell edge
    nwell_overhang: float    # NWell past the left/right cell edge
    nwell_top: float
    nwell_bottom: float
    psd_bottom: float
    psd_top: float
    # device regions: where transistor Activ may lie
    n_active_bottom: float
    n_active_top: float
    p_active_bottom: float
    p_active_top: float
    # Metal1 keep-outs beside the rails
    m1_low: float            # lowest edge of signal Metal1 (above VSS rail)
    m1_high: float           # highest edge of signal Metal1 (below VDD rail)

    def m2_tracks(self, width: float) -> list[float]:
        """x of the Metal2 tracks that lie on or inside a cell of `width`."""
        n = int(round((width - self.m2_offset) / self.m2_pitch))
        return [snap(self.m2_offset + i * self.m2_pitch) for i in range(n + 1)]

    def m1_tracks(self) -> list[float]:
        """y of the horizontal routing tracks (Metal1/Metal3 grid) over the row."""
        n = int(round((self.row_height - self.m1_offset) / self.m1_pitch))
        return [snap(self.m1_offset + j * self.m1_pitch) for j in range(n + 1)]

    def tie_cut_centres(self, width: float) -> list[float]:
        """One tie contact per site, in the middle of the site, as the kit's cells place them."""
        n = int(round(width / self.site_width))
        return [snap((k + 0.5) * self.site_width) for k in range(n)]


@lru_cache(maxsize=1)
def template() -> Template:
    site_w, row_h = core_site()
    m1 = routing_layer("Metal1")
    m2 = routing_layer("Metal2")
    # The row is a whole number of horizontal tracks; the site is one vertical track.
    assert abs(row_h / m1.pitch - round(row_h / m1.pitch)) < 1e-9
    assert abs(site_w - m2.pitch) < 1e-9

    tie_half = R["Cnt.a"] / 2 + R["Cnt.c"]            # one cut with its Activ enclosure
    rail_half = tie_half + R["Cnt.c"]                  # rail covers the tie with margin
    psd_tie_half = tie_half + R["pSD.c1"]              # pSD encloses P+ Activ in PWell
    nwell_top = row_h + tie_half + R["NW.e"]           # NWell encloses the N+ well tie
    nwell_bottom, psd_bottom = _kit_edges()
    psd_top = row_h - tie_half - R["pSD.d1"]           # pSD stops short of the N+ well tie

    # Device Activ: clear of the ties (Act.b), of the implant edges (pSD.d, pSD.c)
    # and of the well edge (NW.d for N+, NW.c for P+); pSD.j keeps NFET gates off pSD.
    # NFET gates keep pSD.j from the tie's pSD; their poly end-caps (Gat.c) keep Gat.d from the tie.
    n_active_bottom = snap_up(max(psd_tie_half + R["pSD.d"], psd_tie_half + R["pSD.j"],
                                  tie_half + R["Gat.d"] + R["Gat.c"]))
    n_active_top = snap(min(nwell_bottom - R["NW.d"], psd_bottom - R["pSD.j"]))
    p_active_bottom = snap_up(max(nwell_bottom + R["NW.c"], psd_bottom + R["pSD.c"]))
    # pSD encloses PFET gates by pSD.i; end-caps keep Gat.d from the well tie.
    p_active_top = snap(min(row_h - tie_half - R["Act.b"], psd_top - R["pSD.i"],
                            row_h - tie_half - R["Gat.d"] - R["Gat.c"]))

    return Template(
        site_width=site_w, row_height=row_h,
        m1_pitch=m1.pitch, m1_offset=m1.offset, m2_pitch=m2.pitch, m2_offset=m2.offset,
        gate_length=R["Gat.a1"],
        tie_half=snap(tie_half), rail_half=snap(rail_half), psd_tie_half=snap(psd_tie_half),
        psd_overhang=snap(R["Cnt.c"]), nwell_overhang=snap(R["NW.e"]),
        nwell_top=snap(nwell_top), nwell_bottom=nwell_bottom, psd_bottom=psd_bottom,
        psd_top=snap(psd_top),
        n_active_bottom=n_active_bottom, n_active_top=n_active_top,
        p_active_bottom=p_active_bottom, p_active_top=p_active_top,
        m1_low=snap(rail_half + R["M1.b"]), m1_high=snap(row_h - rail_half - R["M1.b"]),
    )


if __name__ == "__main__":
    for k, v in template().__dict__.items():
        print(f"{k:16s} {v}")
