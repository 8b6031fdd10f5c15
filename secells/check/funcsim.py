"""The same vectors through the Verilog model (Icarus) and the extracted netlist (ngspice).

Each vector sets the inputs, waits one step, then samples every output.  The
samples must agree at each corner; an output the model leaves at x is not compared (a sequential
cell's leading samples before its state is set, at most a quarter of the vectors), and a comparison
of fewer samples than that is no comparison: TooFewSamples.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

from secells.paths import BUILD
from secells.draw import cells
from secells.netlist import spice
from secells.tech.corners import CORNERS

STEP_NS = 2.0      # long enough for the slow corner; edges are EDGE_PS
# a cell may ask for a longer step in cell.toml ([test] step_ns): the flip-flops' delay lines
# alone take up to 1.7 ns at the slow corner
EDGE_PS = 50
LOAD_FF = 5.0


class TooFewSamples(RuntimeError):
    """Fewer samples were compared than there are vectors: the check cannot pass."""


@dataclass
class Mismatch:
    step: int
    pin: str
    model: str
    spice: str


def _vectors(info) -> list[dict[str, int]]:
    vecs = info.meta.get("test", {}).get("vectors")
    if not vecs:
        raise cells.CellError(f"{info.folder / 'cell.toml'}: no [test] vectors")
    for k, v in enumerate(vecs):
        missing = set(info.inputs) - set(v)
        if missing:
            raise cells.CellError(f"{info.folder / 'cell.toml'}: vector {k} sets no {sorted(missing)}")
    return vecs


def step_ns(info) -> float:
    return float(info.meta.get("test", {}).get("step_ns", STEP_NS))


def _work(info, work: Path | None) -> Path:
    return Path(work) if work else BUILD / "func" / info.name


def run_model(info, vectors, verilog: Path | None = None, work: Path | None = None) -> list[dict[str, str]]:
    verilog = Path(verilog or info.verilog)
    work = _work(info, work)
    work.mkdir(parents=True, exist_ok=True)
    ins, outs = info.inputs, info.outputs
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    conns = ", ".join(f".{p}({p})" for p in ins + outs)
    tb.append(f"  {info.name} dut ({conns});")
    tb.append("  initial begin")
    for k, v in enumerate(vectors):
        tb += [f"    {p} = {v[p]};" for p in ins]
        tb.append(f"    #{step_ns(info)}; $display(\"S {k} {' '.join('%b' for _ in outs)}\", {', '.join(outs)});")
    tb += ["    $finish;", "  end", "endmodule"]
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    comp = subprocess.run(["iverilog", "-o", str(work / "tb.vvp"), str(work / "tb.v"), str(verilog)],
                          capture_output=True, text=True)
    if comp.returncode:
        raise cells.CellError(f"{verilog}: Icarus cannot compile it: {comp.stderr.strip()[:300]}")
    sim = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True)
    rows = []
    for line in sim.stdout.splitlines():
        if line.startswith("S "):
            vals = line.split()[2:]
            rows.append(dict(zip(outs, vals)))
    return rows


def run_spice(info, vectors, netlist: Path, corner: str, work: Path | None = None) -> list[dict[str, str]]:
    c = CORNERS[corner]
    ports = spice.subckt_ports(netlist, info.name)
    ins, outs = info.inputs, info.outputs
    step, edge = step_ns(info) * 1e-9, EDGE_PS * 1e-12
    lines = [f"* {info.name} functional vectors at {corner}", spice.corner_header(c),
             f".include {Path(netlist).resolve()}", f"Vdd VDD 0 {c.vdd}", "Vss VSS 0 0",
             f"Xdut {' '.join(ports)} {info.name}"]
    for p in ins:
        pts, level = ["0", f"{vectors[0][p] * c.vdd}"], vectors[0][p]
        for k, v in enumerate(vectors[1:], start=1):
            if v[p] != level:
                t = k * step
                pts += [f"{t:.4e}", f"{level * c.vdd}", f"{t + edge:.4e}", f"{v[p] * c.vdd}"]
                level = v[p]
        lines.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
    lines += [f"C{p} {p} 0 {LOAD_FF}f" for p in outs]
    tstop = len(vectors) * step
    lines.append(f".tran 5p {tstop:.4e}")
    for k in range(len(vectors)):
        t = (k + 1) * step - 0.02e-9
        lines += [f".measure tran s{k}_{p} FIND v({p}) AT={t:.4e}" for p in outs]
    lines.append(".end")
    res = spice.run("\n".join(lines) + "\n", _work(info, work) / corner, "func")
    rows = []
    for k in range(len(vectors)):
        row = {}
        for p in outs:
            v = res.measures.get(f"s{k}_{p}".lower())
            row[p] = "?" if v is None else ("1" if v > 0.8 * c.vdd else "0" if v < 0.2 * c.vdd else "m")
        rows.append(row)
    return rows


def step_failures(cell: str, pins: tuple[str, ...], steps: list, netlist: Path, corner: str,
                  work: Path | None = None) -> list[str]:
    """Hand-written steps ((input levels in `pins` order), {output: expected level}) on a netlist,
    each sampled after the cell's step: the steps whose outputs differ, in words (a cell's own
    behaviour checks, e.g. the reset and the scan path)."""
    vectors = [dict(zip(pins, ins)) for ins, _ in steps]
    got = run_spice(cells.info(cell), vectors, netlist, corner, work)
    bad = []
    for k, ((_, want), row) in enumerate(zip(steps, got)):
        want = {p: str(v) for p, v in want.items()}
        if {p: row[p] for p in want} != want:
            bad.append(f"step {k} {vectors[k]}: expected {' '.join(f'{p}={v}' for p, v in want.items())}, "
                       f"got {row}")
    return bad


def compare(cell: str, netlist: Path, corner: str, verilog: Path | None = None,
            work: Path | None = None) -> list[Mismatch]:
    """Mismatches between model and extracted netlist; `work` keeps parallel runs apart."""
    info = cells.info(cell)
    vectors = _vectors(info)
    # the model's testbench in the corner's own folder too: the typ and slow runs of one cell go on
    # in parallel (pytest-xdist) and would otherwise write and compile the same tb.v at once
    model = run_model(info, vectors, verilog, _work(info, work) / corner)
    sp = run_spice(info, vectors, netlist, corner, work)
    out, compared = [], 0
    # a sequential cell's model is x until its clock edges set the state: x samples in the first
    # quarter of the vectors are not compared; every later sample must be
    settle = len(vectors) // 4
    early_x = sum(1 for k, m in enumerate(model[:settle]) for p in info.outputs if m.get(p, "x") in "xz")
    for k, (m, s) in enumerate(zip(model, sp)):
        for p in info.outputs:
            if m.get(p, "x") in "xz" or p not in s:
                continue
            compared += 1
            if m[p] != s[p]:
                out.append(Mismatch(k, p, m[p], s[p]))
    expected = len(vectors) * len(info.outputs) - early_x
    if len(model) != len(vectors) or len(sp) != len(vectors) or compared < expected:
        raise TooFewSamples(f"{cell} at {corner}: {compared} output sample(s) compared for {len(vectors)} "
                            f"vectors x {len(info.outputs)} outputs ({early_x} unset in the model's first "
                            f"{settle} steps; model {len(model)} rows, ngspice {len(sp)} rows)")
    return out
