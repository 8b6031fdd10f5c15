"""Cut a release: `make release VERSION=x.y.z` writes VERSION and a CHANGELOG.md entry, and refuses,
naming the rows, while the figures list (targets.toml) has a row not met.

The list is measured afresh, the per-run rows (CI time) from the last `make test` (build/ci/session.json),
so a release needs a finished build and test run on the same tree.
"""
from __future__ import annotations

import argparse
import datetime
import re
import subprocess
import sys

from secells.flow import figures
from secells.paths import ROOT

VERSION_FILE = ROOT / "VERSION"
CHANGELOG = ROOT / "CHANGELOG.md"


class ReleaseError(RuntimeError):
    pass


def check(version: str) -> list[figures.Row]:
    if not re.fullmatch(r"\d+\.\d+\.\d+", version or ""):
        raise ReleaseError(f"VERSION={version!r} is not x.y.z")
    if VERSION_FILE.exists() and VERSION_FILE.read_text().strip() == version:
        raise ReleaseError(f"{version} is already the version in {VERSION_FILE.name}")
    try:
        rows = figures.measure(per_run=True)
    except figures.FigureError as e:
        raise ReleaseError(str(e)) from None
    bad = figures.not_met(rows)
    if bad:
        raise ReleaseError(f"release {version} refused: the figures list is not empty\n"
                           + figures.not_met_list(rows))
    return rows


def release(version: str, today: datetime.date | None = None) -> None:
    rows = check(version)
    head = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h %s"],
                          capture_output=True, text=True).stdout.strip()
    entry = (f"## {version} ({(today or datetime.date.today()).isoformat()})\n\n"
             f"All {len(rows)} figures of targets.toml met (reports/figures.md). From {head}.\n\n")
    old = CHANGELOG.read_text() if CHANGELOG.exists() else "# Changelog\n\n"
    title, _, rest = old.partition("\n\n")
    CHANGELOG.write_text(f"{title}\n\n{entry}{rest}")
    VERSION_FILE.write_text(version + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("version")
    a = ap.parse_args(argv)
    try:
        release(a.version)
    except ReleaseError as e:
        print(f"release: {e}", file=sys.stderr)
        return 2
    print(f"released {a.version}: {VERSION_FILE.name}, {CHANGELOG.name} written; commit and tag them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
