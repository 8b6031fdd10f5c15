"""The lab's reference data, read before a submission runs and checked unchanged after.

The grader grades against copies taken here (the lab's pin plan, each cell's CDL, cell.toml and
Verilog model, and for Lab 3 reports/tau.md), never against the files as they are after the
submission ran.  The sandbox makes those files read-only to the submission; `changed()` proves it
afterwards, by content.
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass, field
from pathlib import Path

from secells.draw import cells


@dataclass
class Snapshot:
    files: dict[Path, bytes] = field(default_factory=dict)

    def add(self, path: Path) -> Path:
        path = Path(path).resolve()
        self.files[path] = path.read_bytes()
        return path

    def text(self, path: Path) -> str:
        return self.files[Path(path).resolve()].decode()

    def changed(self) -> list[Path]:
        """Files whose content (or existence) differs from the snapshot."""
        out = []
        for p, data in self.files.items():
            try:
                now = p.read_bytes()
            except OSError:
                out.append(p)
                continue
            if hashlib.sha256(now).digest() != hashlib.sha256(data).digest():
                out.append(p)
        return out

    def copy(self, path: Path, folder: Path) -> Path:
        """The snapshot's content of `path`, written into `folder` (the grader's own output)."""
        folder.mkdir(parents=True, exist_ok=True)
        dst = folder / Path(path).name
        dst.write_bytes(self.files[Path(path).resolve()])
        return dst


def take(pinplan: Path, cell_names: list[str], cdls: list[Path], extra: list[Path] = ()) -> Snapshot:
    """Snapshot of a lab's reference data; cells.info() is read (and cached) now too."""
    s = Snapshot()
    s.add(pinplan)
    for c in cell_names:
        info = cells.info(c)          # lru-cached: the vectors the grader uses are these
        s.add(info.folder / "cell.toml")
        s.add(info.verilog)
    for p in [*cdls, *extra]:
        s.add(p)
    return s
