#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# comparator_post.py: probit fit of the comparator bench's S-curve
# ---------------------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# 0.15 % of the 3500 strobes; more mean the evaluation is too short for the corner
MAX_UNDECIDED = 5


def phi(z):
    return np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)


def cdf(z):
    return 0.5 * (1 + np.vectorize(math.erf)(z / math.sqrt(2)))


def probit_fit(x, n, k):
    """Maximum-likelihood P(x) = Phi(a + b x) by iteratively reweighted least squares; returns a, b, cov."""
    # Start on the levels' centre: an S-curve a few sigma off zero (a drawn comparator's offset)
    # left every weight at zero from a = 0, and the first step singular.
    b = 1.0 / max(np.ptp(x) / 4, 1e-9)
    a = -b * float(np.mean(x))
    for _ in range(100):
        eta = a + b * x
        p = np.clip(cdf(eta), 1e-12, 1 - 1e-12)
        d = np.maximum(phi(eta), 1e-300)
        w = n * d * d / (p * (1 - p))
        z = eta + (k / n - p) / d
        design = np.stack([np.ones_like(x), x], axis=1)
        info = design.T @ (w[:, None] * design)
        new = np.linalg.solve(info, design.T @ (w * z))
        step = np.max(np.abs(new - (a, b)) / np.maximum(np.abs(new), 1e-30))
        a, b = new
        if step < 1e-10:
            break
    eta = a + b * x
    p = np.clip(cdf(eta), 1e-12, 1 - 1e-12)
    d = phi(eta)
    w = n * d * d / (p * (1 - p))
    design = np.stack([np.ones_like(x), x], axis=1)
    cov = np.linalg.inv(design.T @ (w[:, None] * design))
    return a, b, cov, p


def tally(x, ones):
    """The distinct levels of x, the strobes at each (n) and how many of them gave cmp = 1 (k)."""
    levels = np.unique(x)
    n = np.array([np.sum(x == v) for v in levels], float)
    k = np.array([np.sum(ones[x == v]) for v in levels], float)
    return levels, n, k


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = np.loadtxt(folder / "comparator_scurve.txt")
    # one row a strobe, 50 ps before it falls: time, lev, time, outp, time, outn, time, vos;
    # row 0 is t = 0, before the first strobe
    lev, outp, outn, vflip = data[1:, 1], data[1:, 3], data[1:, 5], data[1:, 7]
    # past 20 mV the latch regenerates by itself; an undecided strobe is left out of the fit
    decided = np.abs(outp - outn) > 0.02
    # outp falls when v(inp) > v(inn): that strobe gives cmp = 1
    ones = outp < outn
    undecided = int(np.sum(~decided))
    # levels are dv apart (0.5 mV): group them by the level rounded to 1 uV, then add the flip point
    x = np.round(lev * 1e6) / 1e6 + vflip[0]
    applied, counts, _ = tally(x, ones)
    counts = counts.astype(int).tolist()
    levels, n, k = tally(x[decided], ones[decided])
    print(f"scurve_levels = {len(levels)}")
    print(f"scurve_strobes_per_level = {min(counts)}")
    print(f"undecided = {undecided}")
    for v, kk, nn in zip(levels, k, n):
        print(f"# level {v * 1e3:+.4f} mV: P(cmp=1) = {kk / nn:.4f} of {int(nn)}")
    inside = np.sum((k > 0) & (k < n))
    if max(counts) - min(counts) > 1 or len(levels) != len(applied):
        print(f"comparator_post: the levels were not applied in turn: {counts} strobes", file=sys.stderr)
        return 1
    if undecided > MAX_UNDECIDED or inside < 2:
        print(f"comparator_post: cannot fit: {undecided} undecided, "
              f"{inside} levels strictly between 0 and 1", file=sys.stderr)
        return 1
    a, b, cov, p = probit_fit(levels, n, k)
    # sigma and offset; chi-square and the worst level's distance, in binomial sigmas
    sigma, offset = 1 / b, -a / b
    sigma_err = math.sqrt(cov[1, 1]) / b ** 2
    chi2 = float(np.sum((k - n * p) ** 2 / (n * p * (1 - p))))
    dof = len(levels) - 2
    worst = float(np.max(np.abs(k - n * p) / np.sqrt(n * p * (1 - p))))
    print(f"sigma_mv = {sigma * 1e3:.4f}")
    print(f"sigma_err_mv = {sigma_err * 1e3:.4f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"fit_chi2_dof = {chi2 / dof:.3f}")
    print(f"fit_max_dev_sigma = {worst:.3f}")
    # memory: the flip point after a 1 against the flip point after a 0 (previous strobe's decision)
    prev = np.r_[False, ones[:-1]][1:]
    keep = decided[1:] & decided[:-1]
    xs, os_, prev = x[1:][keep], ones[1:][keep], prev[keep]
    flips = []
    for after in (True, False):
        pick = prev == after
        a1, b1, _, _ = probit_fit(*tally(xs[pick], os_[pick]))
        flips.append(-a1 / b1)
    print(f"memory_mv = {(flips[1] - flips[0]) * 1e3:.4f}")
    # CPU: ngspice's own count (rusage "Total analysis time", every analysis of the run, the reset
    # does not restart it) over the simulated time: 140 ns, 16 bisection strobes, the S-curve.
    log = (folder / "run.log").read_text(errors="replace")
    cpu = [float(v) for v in re.findall(r"Total analysis time \(seconds\) = (\S+)", log)]
    tsc = float(np.median(np.diff(data[:, 0])))
    simulated_us = (0.14e-6 + 16 * tsc + data[-1, 0]) * 1e6
    if not cpu:
        print("comparator_post: no 'Total analysis time' in run.log (rusage all missing)", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu[-1]:.2f}")
    print(f"cpu_s_per_us = {cpu[-1] / simulated_us:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
