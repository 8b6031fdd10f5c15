"""Transient waveforms out of ngspice (`wrdata`) and what benches read off them: crossings and pulses.

A bench ends its deck with `control_wrdata(...)`; `read_wrdata` gives {vector: (t, v)} in seconds
and volts.  `pulses` cuts a waveform at its 50 % crossings into high and low pulses and says, for
each, whether it stayed near its rail (a runt is a swing that leaves a rail by more than 10 % of VDD
and comes back without crossing 50 %).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np


def control_wrdata(out: str, vectors: list[str]) -> list[str]:
    """A .control block that runs the deck and writes `vectors` (e.g. "v(x0)") to `out`."""
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
            f"wrdata {out} {' '.join(vectors)}", "quit", ".endc"]


def read_wrdata(path: Path | str) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    t = data[:, 0]
    return {n.lower(): (t, data[:, i]) for i, n in enumerate(names) if i > 0}


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, int]]:
    """(time, +1 rising / -1 falling) of every crossing of `level`, linearly interpolated."""
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        f = (level - v[i]) / (v[i + 1] - v[i])
        out.append((float(t[i] + f * (t[i + 1] - t[i])), 1 if above[i + 1] else -1))
    return out


@dataclass
class Pulse:
    start: float     # 50 % crossing that opens it (s); the window's start for an open end
    end: float       # 50 % crossing that closes it (s); the window's end for an open end
    level: int       # 1: high, 0: low
    runt: bool       # inside it the waveform left its rail by > 10 % VDD and came back
    whole: bool      # opened and closed by 50 % crossings (an open end is not a whole pulse)

    @property
    def width(self) -> float:
        return self.end - self.start


def pulses(t: np.ndarray, v: np.ndarray, vdd: float, t0: float = 0.0, t1: float = np.inf) -> list[Pulse]:
    """The stretches between 50 % crossings inside [t0, t1], the two open ends included."""
    sel = (t >= t0) & (t <= t1)
    t, v = t[sel], v[sel]
    xs = crossings(t, v, vdd / 2)
    cuts = [(float(t[0]), None)] + xs + [(float(t[-1]), None)]
    out = []
    for (ta, ea), (tb, eb) in zip(cuts, cuts[1:]):
        seg = v[(t > ta) & (t < tb)]
        level = (1 if ea > 0 else 0) if ea is not None else int(np.median(seg) > vdd / 2) if len(seg) \
            else int(v[0] > vdd / 2)
        # once the edge has settled into the 10 % band of its rail it must stay there
        band = (seg >= 0.9 * vdd) if level else (seg <= 0.1 * vdd)
        if band.any():
            first, last = np.argmax(band), len(band) - 1 - np.argmax(band[::-1])
            runt = not band[first:last + 1].all()
        else:
            runt = ea is not None and eb is not None   # a whole pulse that never reached its rail
        out.append(Pulse(ta, tb, level, bool(runt), ea is not None and eb is not None))
    return out
