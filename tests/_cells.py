"""Shared helpers for the LEF / pin-access tests: our cells, their pin directions, their GDS."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CELLS = {"sec_tglat_1": {"D": "input", "GATE": "input", "Q": "output"}}


def _ensure_gds(cell: str) -> Path:
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.exists():
        subprocess.run([sys.executable, "/tmp/bl.py", cell], cwd=ROOT, check=True)
    assert gds.exists(), gds
    return gds
