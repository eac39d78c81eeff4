#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# size.py: the sizes that follow from the sizing tables
# ---------------------------------------------------------------------------------------------
"""`make size`: writes spice/sizes.spice from the sizing tables of `make tables`.

    python3 tools/size.py [OUT]
"""

import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/tables"
SLOW = ["ss_cold", "ss_hot"]
BITS = range(7, 0, -1)

# ---- sampling switch ------------------------------------------------------------------------
# The part of Ron that is even about 0.9 V is not cancelled differentially, so the track's lag,
# Ron * C_T, gives HD3. The lag model (hd3_lag) agrees with the track bench within 0.5 dB at
# ss_cold. The NMOS is the narrowest, in 2 um steps, that meets both targets, but at most
# TG_WN_MAX; where that binds, the model's HD3 is printed as it is.
RON_TARGET = 2.0e3        # Ohm over 0.3..1.5 V: 7 tau of the ~6 pF top plate in ~95 ns of tracking
HD3_TARGET = -50.0        # dBc, not -52: the lag model needs about 40 um of NMOS for -52
# The PMOS leaks 1.24 nA of the 2 nA allowed at ss_hot and sets most of the held gain at ff;
# narrower, it costs more HD3 at ss_cold than the NMOS (track bench: 43.6 dB at 22/12 um against
# 48.9 at 22/16.8).
TG_WP = 16.8              # um, the switch's PMOS, pfet_01v8_lvt at L 0.4
# The switch's charge and b-side junction raise the held gain at ff, and the record's peak
# samples clip above about 1.0085 (track bench, ff_hot: 1.0081 at 18/16.8 um, 1.0085 at 20/16.8,
# 1.0089 at 22/16.8).
TG_WN_MAX = 18.0          # um, the widest NMOS that keeps the ff_hot record out of clipping
R_SOURCE = 50.0           # Ohm, the bench generator's
F_IN = 437.5e3            # Hz, the sndr record's sine
AMPLITUDE = 0.6           # V, each side

# ---- DAC drivers ----------------------------------------------------------------------------
# A plate's load is its bit's units in series with the rest of the array, plus its wiring from
# the extraction: 2.0 pF for bit 7 at the slow corners, still 0.4 pF for bit 1, as every met1
# track crosses the whole array. Each device is as wide as tau = k * C / (g * W) needs with the
# smaller of the slow corners' conductances.
TAU_TARGET = 2.0e-9       # s, every bottom plate at the slow corners
LARGE_SIGNAL = 1.4        # k: dac_settle's rising plate at ss_cold, 2.01 ns against R*C's 1.42 ns
CU_SLOW = 23.48e-15       # F, a 3 x 3 um cap_mim_m3_1 with the kit's high MIM (cdac bench, ss)
W_MIN = 0.42              # um, the kit's least width
EXTRACTED = ROOT / "build/extracted/cdac.spice"


def table(name):
    path = TABLES / f"{name}.csv"
    if not path.exists():
        raise SystemExit(f"size: {path} is missing: run `make tables` first")
    with open(path) as stream:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]


def switch_conductance(corner):
    """Input voltages and the conductance per um of the switch's NMOS and PMOS at one corner."""
    n = {round(r["vs"], 3): r["g_per_um"] for r in table(f"switch_nfet_01v8_lvt_{corner}")}
    p = {round(r["vs"], 3): r["g_per_um"] for r in table(f"switch_pfet_01v8_lvt_{corner}")}
    volts = sorted(v for v in n if v in p)
    return np.array(volts), np.array([n[v] for v in volts]), np.array([p[v] for v in volts])


def ron_max(wn, wp, corner):
    _, gn, gp = switch_conductance(corner)
    return float(np.max(1 / (gn * wn + gp * wp)))


def hd3_lag(wn, wp, corner):
    """HD3 in dBc of the differential lag of a tracked full-scale sine, over one period."""
    volts, gn, gp = switch_conductance(corner)
    phase = np.linspace(0, 2 * np.pi, 256, endpoint=False)

    def ron(v):
        return 1 / np.interp(v, volts, gn * wn + gp * wp) + R_SOURCE

    # lag of each side, the two even parts adding in the difference
    slope = 2 * np.pi * F_IN * AMPLITUDE * np.cos(phase)
    lag = 256 * CU_SLOW * slope * (ron(0.9 + AMPLITUDE * np.sin(phase)) + ron(0.9 - AMPLITUDE * np.sin(phase)))
    third = abs(np.fft.rfft(lag)[3]) * 2 / phase.size
    return 20 * math.log10(third / (2 * AMPLITUDE))


def tgate():
    wn = 2.0
    while max(hd3_lag(wn, TG_WP, c) for c in SLOW) > HD3_TARGET or max(ron_max(wn, TG_WP, c) for c in SLOW) > RON_TARGET:
        wn += 2.0
    wn = min(wn, TG_WN_MAX)
    if max(ron_max(wn, TG_WP, c) for c in SLOW) > RON_TARGET:
        raise SystemExit(f"size: the tgate at {wn:g}/{TG_WP:g} um misses the Ron target")
    hd3 = max(hd3_lag(wn, TG_WP, c) for c in SLOW)
    return wn, TG_WP, hd3, max(ron_max(wn, TG_WP, c) for c in SLOW)


def plate_loads():
    """{bit: F} each P plate's load at the slow corners: its units in series with the rest, and its wiring."""
    if not EXTRACTED.exists():
        raise SystemExit(f"size: {EXTRACTED} is missing: run `make pex` first")
    top, wiring = {k: 0.0 for k in BITS}, {k: 0.0 for k in BITS}
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Cw"):
            for here, there in ((words[1], words[2]), (words[2], words[1])):
                if here.startswith("bp") and here[2:].isdigit():
                    bucket = top if there == "topp" else wiring
                    bucket[int(here[2:])] += float(words[3])
    bits = {k: 2**k * CU_SLOW + top[k] for k in BITS}
    total = sum(bits.values())
    return {k: bits[k] * (total - bits[k]) / total + wiring[k] for k in BITS}


def drivers():
    """{bit: (PMOS um, NMOS um, load F)}."""
    gp = min(table(f"driver_{corner}")[0]["g_p_per_um"] for corner in SLOW)
    gn = min(table(f"driver_{corner}")[0]["g_n_per_um"] for corner in SLOW)
    sizes = {}
    for k, load in plate_loads().items():
        def width(g):
            return max(W_MIN, math.ceil(LARGE_SIGNAL * load / (TAU_TARGET * g) / 0.05 - 1e-9) * 0.05)
        sizes[k] = (width(gp), width(gn), load)
    return sizes


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "spice/sizes.spice"
    wn, wp, hd3, worst = tgate()
    sizes = drivers()
    lines = [
        "* sizes: generated by tools/size.py (make size) from the sizing tables of tools/tables.py",
        "* (make tables); do not edit. The rules and their targets are in tools/size.py.",
        f"* tgate: lag-model HD3 {hd3:.1f} dBc (target {HD3_TARGET:g}), Ron max {worst:.0f} Ohm over 0.3..1.5 V",
        f"* (target {RON_TARGET:.0f}), at ss_cold and ss_hot; PMOS fixed at {TG_WP:g} um, NMOS at most {TG_WN_MAX:g} um",
        f".param tg_wn = {wn:g}",
        f".param tg_wp = {wp:g}",
        f"* dac_driver: tau {TAU_TARGET * 1e9:g} ns at the slow corners into each plate's extracted load",
    ]
    for k, (wp, wn, load) in sizes.items():
        lines += [f"* bit {k}: load {load * 1e15:.0f} fF",
                  f".param drv_wp{k} = {wp:.2f}  drv_fp{k} = {1 if wp < 4 else 2}",
                  f".param drv_wn{k} = {wn:.2f}  drv_fn{k} = {1 if wn < 4 else 2}"]
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
