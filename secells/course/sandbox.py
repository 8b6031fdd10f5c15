"""Run a program on a student's input in a throwaway sandbox (bubblewrap), with time and memory limits.

The whole system (the repository, the kit, the lab data, other students' results) is mounted
read-only; only the submission's own folder is writable; /tmp is a private, empty tmpfs; there
is no network (own network, IPC, PID and UTS namespaces); every capability is dropped, so the
root user inside can change nothing outside its folder.  When the time limit passes, the sandbox
and everything in it is killed (bwrap --die-with-parent, PID namespace).  The memory limit is an
address-space limit (RLIMIT_AS) on every process inside, file writes are capped by RLIMIT_FSIZE.

No user namespace is used, so that the grader can itself be run inside a bwrap sandbox
(tests/test_bad_corpus.py does, to prove the grader writes nothing outside its output folder).
"""
from __future__ import annotations

import os
import resource
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

from secells.paths import ROOT
from secells.tech import pdk


class SandboxError(RuntimeError):
    """The sandbox itself cannot run (bwrap missing or refused)."""


@dataclass(frozen=True)
class Limits:
    seconds: float = 60.0         # wall time for the whole run
    memory_mb: int = 2048         # address space per process
    file_mb: int = 256            # largest file a process may write


@dataclass
class Outcome:
    returncode: int | None        # None: killed at the time limit
    stdout: str
    stderr: str
    timed_out: bool
    signal: int | None            # the signal that ended the program, if any

    @property
    def log(self) -> str:
        return self.stdout + self.stderr

    @property
    def out_of_memory(self) -> bool:
        low = self.log.lower()
        return any(w in low for w in ("unable to alloc", "cannot allocate memory", "out of memory",
                                      "std::bad_alloc", "memory exhausted"))


def available() -> bool:
    return shutil.which("bwrap") is not None


def keep_under_tmp() -> list[str]:
    """A checkout under /tmp stays visible (read-only) beneath the sandbox's private /tmp."""
    root = ROOT.resolve()
    return ["--ro-bind", str(root), str(root)] if root.is_relative_to("/tmp") else []


def command(argv: list[str], folder: Path, env: dict[str, str] | None = None) -> list[str]:
    """The bwrap command line that runs argv with only `folder` writable (cwd = folder)."""
    folder = Path(folder).resolve()
    cmd = ["bwrap", "--ro-bind", "/", "/", "--dev", "/dev", "--proc", "/proc", "--tmpfs", "/tmp",
           *keep_under_tmp(), "--bind", str(folder), str(folder), "--chdir", str(folder),
           "--unshare-pid", "--unshare-net", "--unshare-ipc", "--unshare-uts", "--unshare-cgroup-try",
           "--cap-drop", "ALL", "--die-with-parent", "--new-session", "--clearenv"]
    base = {"PATH": os.environ.get("PATH", "/usr/local/bin:/usr/bin:/bin"), "HOME": str(folder),
            "TMPDIR": "/tmp", "PDK_ROOT": str(pdk.PDK_ROOT), "PDK": "ihp-sg13g2", "LANG": "C.UTF-8"}
    base.update(env or {})
    for k, v in base.items():
        cmd += ["--setenv", k, v]
    return cmd + ["--", *argv]


def run(argv: list[str], folder: Path, limits: Limits = Limits(), env: dict[str, str] | None = None) -> Outcome:
    """Run argv in the sandbox; never raises for the program's own failure (see Outcome)."""
    if not available():
        raise SandboxError("bwrap (Debian bubblewrap) is not installed: run `make setup`; "
                           "the grader does not run student input without a sandbox")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    def limit():
        mem = limits.memory_mb * 2**20
        resource.setrlimit(resource.RLIMIT_AS, (mem, mem))
        fs = limits.file_mb * 2**20
        resource.setrlimit(resource.RLIMIT_FSIZE, (fs, fs))
        resource.setrlimit(resource.RLIMIT_CORE, (0, 0))

    proc = subprocess.Popen(command(argv, folder, env), stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, errors="replace", preexec_fn=limit,
                            start_new_session=True)
    try:
        out, err = proc.communicate(timeout=limits.seconds)
        timed_out = False
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)      # bwrap's own group; its PID namespace dies with it
        out, err = proc.communicate()
        timed_out = True
    rc = proc.returncode
    if rc is not None and rc < 0:
        sig = -rc
    elif rc is not None and rc > 128 and "bwrap" not in (err or "")[:200]:
        sig = rc - 128                           # bwrap passes a killed child's status as 128+n
    else:
        sig = None
    if not timed_out and rc == 1 and (err or "").startswith("bwrap:"):
        raise SandboxError(f"bwrap refused to make the sandbox: {err.strip()[:300]}")
    return Outcome(None if timed_out else rc, out or "", err or "", timed_out, sig)
