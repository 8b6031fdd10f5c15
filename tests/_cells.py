"""Our cells with their pin directions, and their GDS built from source."""
from secells.draw.gds import cell_gds
from secells.draw import cells

CELLS = {c: cells.info(c).pins for c in cells.names()}


def _ensure_gds(cell: str):
    return cell_gds(cell)
