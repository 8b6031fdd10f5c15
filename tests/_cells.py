"""Our cells with their pin directions, and their GDS built from source."""
from secells import build, cells

CELLS = {c: cells.info(c).pins for c in cells.names()}


def _ensure_gds(cell: str):
    return build.gds(cell)
