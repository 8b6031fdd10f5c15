"""The library's cells: their folders, metadata (cell.toml) and layout functions."""
from __future__ import annotations

import importlib.util
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from secells.paths import CELLS_DIR, gds_path
from secells.draw.layout import Cell


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class CellInfo:
    name: str
    folder: Path
    meta: dict

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"

    @property
    def gds(self) -> Path:
        return gds_path(self.name)

    @property
    def pins(self) -> dict[str, str]:
        return dict(self.meta["pins"])

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "output"]

    def build_layout(self) -> Cell:
        path = self.folder / "layout.py"
        spec = importlib.util.spec_from_file_location(f"cells.{self.name}.layout", path)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        cell = mod.build()
        if cell.name != self.name:
            raise CellError(f"{path}: builds {cell.name!r}, expected {self.name!r}")
        return cell


def names() -> list[str]:
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / "cell.toml").exists())


def characterized() -> list[str]:
    """Cells with a Liberty view.  A cell whose cell.toml says `[views] liberty = false` has none yet:
    the figures list shows it (targets.toml, "views"), and no release is cut while it does."""
    return [n for n in names() if info(n).meta.get("views", {}).get("liberty", True)]


LIBERTY_CORNERS = ("typ", "slow", "fast")


def liberty_corners(name: str) -> tuple[str, ...]:
    """The corners whose Liberty file holds the cell: all three unless cell.toml's
    `[views] liberty_corners` names fewer (typ and slow at least; the figures list shows the rest)."""
    if name not in characterized():
        return ()
    ks = tuple(info(name).meta.get("views", {}).get("liberty_corners", LIBERTY_CORNERS))
    if not {"typ", "slow"} <= set(ks) <= set(LIBERTY_CORNERS):
        raise CellError(f"{CELLS_DIR / name / 'cell.toml'}: [views] liberty_corners = {list(ks)} must hold "
                        f"typ and slow, from {list(LIBERTY_CORNERS)}")
    return tuple(k for k in LIBERTY_CORNERS if k in ks)


@lru_cache(maxsize=None)
def info(name: str) -> CellInfo:
    folder = CELLS_DIR / name
    toml = folder / "cell.toml"
    if not toml.exists():
        raise CellError(f"{toml}: no such cell metadata (known cells: {', '.join(names())})")
    try:
        meta = tomllib.loads(toml.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CellError(f"{toml}: {e}") from None
    if meta.get("name") != name:
        raise CellError(f"{toml}: name = {meta.get('name')!r}, expected {name!r}")
    return CellInfo(name, folder, meta)
