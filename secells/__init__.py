"""secells: soft-error-tolerant standard cells for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS_DIR = ROOT / "cells"
LIB_DIR = ROOT / "lib"
REPORTS = ROOT / "reports"
LIBRARY = "secells"
