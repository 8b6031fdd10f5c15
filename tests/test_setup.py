"""make's setup checks every tool the flow calls and the modules $PYTHON_EXE needs for the kit's decks."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAKEFILE = (ROOT / "Makefile").read_text()


def make_var(name: str) -> list[str]:
    m = re.search(rf"^{name}\s*:?=\s*(.*)$", MAKEFILE, re.M)
    assert m, f"Makefile sets no {name}"
    return m.group(1).split()


def called_tools() -> set[str]:
    """Executables our code and tests start: the first word of every list literal that names a
    program on PATH, plus the ones the kit's scripts start for us (run_drc.py/run_lvs.py: klayout)."""
    names = set()
    for f in [*(ROOT / "secells").rglob("*.py"), *(ROOT / "tests").glob("*.py")]:
        for m in re.finditer(r'\[\s*"([A-Za-z][\w\-]*)"\s*,', f.read_text()):
            if shutil.which(m.group(1)):
                names.add(m.group(1))
    return names | {"klayout"}


def test_setup_checks_every_tool_called():
    tools = set(make_var("TOOLS"))
    missing = called_tools() - tools - {"python3", "make", "git", "rm", "sh"}
    assert not missing, f"the flow calls {sorted(missing)} but make's setup does not check them"
    assert {"yosys", "bwrap", "vvp"} <= tools


def _setup(tmp_path, env_extra: dict, drop: str | None = None):
    """`make -B build/.setup-done` with PATH holding the tools but `drop`."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in make_var("TOOLS") + ["python3"]:
        if t == drop:
            continue
        src = sys.executable if t == "python3" else shutil.which(t)
        if src:
            (bin_ / t).symlink_to(src)
    env = {**os.environ, "PATH": f"{bin_}:/usr/bin:/bin", **env_extra}
    return subprocess.run(["make", "-B", "build/.setup-done", f"PYTHON={sys.executable}"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def test_setup_fails_without_yosys(tmp_path):
    assert not shutil.which("yosys", path="/usr/bin:/bin"), "yosys in /usr/bin: this test cannot hide it"
    r = _setup(tmp_path, {}, drop="yosys")
    assert r.returncode != 0 and "missing tool on PATH: yosys" in r.stdout + r.stderr, r.stdout + r.stderr


def test_setup_fails_when_python_exe_lacks_klayout(tmp_path):
    fake = tmp_path / "python_no_site"
    fake.write_text(f"#!/bin/sh\nexec {os.environ.get('PYTHON_EXE', '/opt/eda/bin/python3')} -S \"$@\"\n")
    fake.chmod(0o755)
    r = _setup(tmp_path, {"PYTHON_EXE": str(fake)})
    out = r.stdout + r.stderr
    assert r.returncode != 0 and "cannot import klayout.db" in out and "DRC/LVS" in out, out
