"""The search behind setup, hold and minimum pulse width: the smallest passing point of a grid.

Every key (a constraint table point) has a bracket [lo, hi] cut into 2**BISECT_STEPS equal
steps; hi must pass (the reference run, which also gives the reference delay), lo is taken to
fail.  The answer is the smallest grid point that passes, and the value reported is the pin
offset measured in that run (else hi itself, when no probe passed).

Two ways to find it, with the same answer wherever pass/fail is monotonic in the offset:

- bisection (legacy): 8 probes per key, always;
- secant: the runs also give a continuous measure r (the clock-to-output push-out, or the
  glitch as a fraction of VDD) that crosses its criterion c (PUSHOUT, GLITCH) at the boundary;
  log(r) is interpolated (or extrapolated from the passing side) to the offset where r = c
  and the probe lands on the grid point just past it, then on its neighbour to close the
  bracket.  A probe that does not halve the bracket twice in a row is followed by a plain
  bisection step, so the search never needs more probes than bisection would plus two.
"""
from __future__ import annotations

import math

from secells.char.settings import BISECT_STEPS


def grid_search(run, judge, make, keys, bounds, mode: str, tag: str, floor=None, seed=None) -> dict:
    """run(insts, tag) -> measures; judge(m, key, j, ref) -> (pass, delay, r, c);
    make(key, param, j) -> Inst; bounds(key) -> (lo, hi).  Returns key -> value (ns).

    floor(key) -> ns: the caller reports max(value, floor); the secant search then probes the
    grid point just below the floor first, and a pass there ends the search (the answer is
    the floor whatever lies below it).

    seed(key) -> ns or None: where the boundary is expected (a neighbouring table point's answer);
    the secant search probes the grid point there first and gallops from it in steps of
    GALLOP_SEEDED instead of bisecting the whole bracket."""
    n = 2 ** BISECT_STEPS
    lo = {k: bounds(k)[0] for k in keys}
    w = {k: (bounds(k)[1] - lo[k]) / n for k in keys}

    def x(k, j):
        return lo[k] + j * w[k]

    m = run([make(k, x(k, n), i) for i, k in enumerate(keys)], f"{tag}_ref")
    ref, ok, jl, jh, actual, samples, bad, bisect_next = {}, {}, {}, {}, {}, {}, {}, {}
    for i, k in enumerate(keys):
        p, dly, r, c = judge(m, k, i, None)
        ref[k], ok[k] = dly, p
        jl[k], jh[k] = 0, n
        samples[k], bad[k], bisect_next[k] = [], 0, mode != "secant"
    first, seeded = {}, set()
    if floor is not None and mode == "secant":
        for k in keys:
            jf = math.ceil((floor(k) - lo[k]) / w[k] - 1e-9) - 1
            if 0 < jf < n:
                first[k] = jf
    if seed is not None and mode == "secant":
        seeded |= set(first)     # from the floor probe too: gallop up in small steps
        for k in keys:
            t = seed(k)
            if k not in first and t is not None and t == t:
                js = math.ceil((t - lo[k]) / w[k] - 1e-9)
                if 0 < js < n:
                    first[k] = js
                    seeded.add(k)
    step = 0
    while True:
        act = [k for k in keys if ok[k] and jh[k] - jl[k] > 1]
        if not act:
            break
        probe, guessed = {}, {}
        for k in act:
            j = first.pop(k, None) if step == 0 else None
            guessed[k] = False
            if j is None and not bisect_next[k]:
                j = _guess(samples[k], jl[k], jh[k])
                guessed[k] = j is not None
                if j is None and mode == "secant" and samples[k]:
                    j = _gallop(samples[k], jl[k], jh[k], n, GALLOP_SEEDED if k in seeded else GALLOP)
            probe[k] = j if j is not None else (jl[k] + jh[k]) // 2
        m = run([make(k, x(k, probe[k]), i) for i, k in enumerate(act)], f"{tag}_{step}")
        for i, k in enumerate(act):
            j, width = probe[k], jh[k] - jl[k]
            p, _, r, c = judge(m, k, i, ref[k])
            samples[k].append((j, r, c))
            if p and step == 0 and floor is not None and mode == "secant" and j < n and \
                    x(k, j) < floor(k) <= x(k, j + 1) + 1e-12:
                jl[k] = j - 1        # passes below the floor: the answer is the floor
            if p:
                jh[k] = j
                e0, e1 = m.get(f"e0_{i}"), m.get(f"e1_{i}")
                if e0 is not None and e1 is not None:
                    actual[k] = (e1 - e0) * 1e9
            else:
                jl[k] = j
            if mode == "secant":
                if bisect_next[k]:
                    bisect_next[k], bad[k] = False, 0
                elif k in seeded and not guessed[k]:
                    pass    # galloping out from the seed: the steps double, no bisection needed
                else:
                    bad[k] = 0 if jh[k] - jl[k] <= width // 2 else bad[k] + 1
                    bisect_next[k] = bad[k] >= 2
        step += 1
    import os
    if os.environ.get("SEARCH_TRACE"):
        print("SEARCH", tag, mode, "probes", step, "per key", [len(samples[k]) for k in keys])
        for k in keys:
            print("  ", k[1:], "j*", jh[k], [(j, None if r is None else round(r, 4)) for j, r, c in samples[k]])
    return {k: (actual.get(k, x(k, jh[k])) if ok[k] else float("nan")) for k in keys}


GALLOP = 16    # grid steps: boundaries lie near the middle of the bracket
GALLOP_SEEDED = 4   # from a seed: a neighbouring table point's boundary is a few steps away


def _gallop(samples, jl, jh, n, step=GALLOP):
    """From the last probe, a step of `step`, doubled at every step in the same direction,
    towards the side the boundary is on (up from a fail, down from a pass)."""
    last = samples[-1][0]
    moved = [j for j, _, _ in samples]
    if last == jl:          # failed: the boundary is above
        k = sum(1 for a, b in zip(moved, moved[1:]) if b > a)
        j = jl + step * 2 ** k
    else:                   # passed: below
        k = sum(1 for a, b in zip(moved, moved[1:]) if b < a)
        j = jh - step * 2 ** k
    return j if jl < j < jh and jh - jl > 2 * step else None


def _guess(samples, jl, jh):
    """The grid index just past where log(r) reaches the criterion, inside (jl, jh), or None."""
    pts = sorted({j: (r, c) for j, r, c in samples if jl <= j <= jh and r is not None and r > 0}.items())
    if len(pts) < 2:
        return None
    c = pts[0][1][1]
    below = [(j, r) for j, (r, _) in pts if r <= c]      # passing side (large j)
    above = [(j, r) for j, (r, _) in pts if r > c]       # past the criterion (small j)
    if above and below:
        (j1, r1), (j2, r2) = above[-1], below[0]
    elif len(below) >= 2:
        (j1, r1), (j2, r2) = below[0], below[1]
    else:
        return None
    if r1 <= 0 or r2 <= 0 or r1 == r2 or j1 == j2:
        return None
    jc = j1 + (math.log(c) - math.log(r1)) * (j2 - j1) / (math.log(r2) - math.log(r1))
    if not math.isfinite(jc):
        return None
    j = math.ceil(jc - 1e-9)
    if j >= jh:
        j = jh - 1
    if j <= jl:
        j = jl + 1
    return j if jl < j < jh else None
