#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# bench.py: block simulations, then the real-number model's records
# ---------------------------------------------------------------------------------------------
"""The model bench (signoff command bench `model`), one corner and sample a run.

    python3 model/bench.py [RUN_FOLDER]        signoff sets SIGNOFF_DIR, _HEADER, _NETLIST, _VDD ...

The blocks are simulated through the run's header and netlist (model/decks/*.spice around
spice/sar_core.spice), their figures become the model's parameters (params.txt), and the model
(model/sar_core_model.sv with rtl/sar_logic.sv, in Icarus) converts four records:
    density   10240 points of a sine at 1021/10240 of fs, 1 % over full scale: DNL, INL, missing
    sndr      4096 points, input at 127/4096 of fs, 1.2 V: SNDR (MODEL_FFT_N sets another length)
    spur      the same with 50 mV of ripple on vdda at 199/4096 of fs: the spur below full scale
    sndr32    the sndr bench's 32 points, with the system benches' noise draws
    sndr32_fM the same 32 points at M/32 of fs, M = 1, 3, .. 15, with the input stepped every 2 ns
Prints `name = value` lines; exits non-zero when a simulation or a record fails.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import noise_seq                                       # noqa: E402
from scarp import code_density, spectrum_figures       # noqa: E402
from scarp.fft import harmonic_dbc, spur_below_fs_db   # noqa: E402

# ---- records ---------------------------------------------------------------------------------
FS        = 2e6
BOLTZMANN = 1.380649e-23
# `make fft N=..` sets MODEL_FFT_N: the sndr and spur records' length, a power of two (4096 in CI)
FFT_N     = int(os.environ.get("MODEL_FFT_N") or 4096)
FFT_CYCLES = round(127 * FFT_N / 4096) | 1
RECORDS = {
    "density": dict(n=10240, cycles=1021, amp=1.212, rip=0.0),
    "sndr":    dict(n=FFT_N, cycles=FFT_CYCLES, amp=1.2, rip=0.0),
    "spur":    dict(n=FFT_N, cycles=FFT_CYCLES, amp=1.2, rip=0.05),
    "sndr32":  dict(n=32, cycles=7, amp=1.2, rip=0.0, step=2.0),
}
# The 32-point records step the input every 2 ns while tracking, not 8: the 8 ns chords moved held
# samples across code edges (at ss_cold, 15/32 of fs gave 39.77 dB at 8 ns and 40.53 dB at 2, 1,
# 0.5 and 0.25 ns; at tt, 7/32 of fs 47.61 dB at 8 ns and 48.47 dB at 2 ns). Every odd M is
# coprime to 32, so with the phase below an ideal sampler takes the same 32 input values at every
# M, in another order.
SWEEP = [1, 3, 5, 7, 9, 11, 13, 15]
RECORDS |= {f"sndr32_f{cycles}": dict(n=32, cycles=cycles, amp=1.2, rip=0.0, step=2.0) for cycles in SWEEP}
SPUR_BIN    = round(199 * FFT_N / 4096)
MIN_HITS    = 16
FIRST_EDGE  = 200e-9        # conversion 0 samples at the clock's fall at 200 ns


def sndr32_phase(cycles):
    """Phase at t = 0 in degrees that puts pi/32 at the first sampling edge (benches/sndr_record.spice)."""
    return round(180 / 32 - 360 * cycles / 32 * FS * FIRST_EDGE, 9)


def fail(text):
    print(f"model: {text}", file=sys.stderr)
    raise SystemExit(1)


def say(name, value):
    print(f"{name} = {value:.6g}")


# ---- run settings ----------------------------------------------------------------------------
def settings():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
    if not str(folder):
        fail("give a run folder as $1 or SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    if missing := [name for name in need if not os.environ.get(name)]:
        fail(f"{', '.join(missing)} not set: the bench runs under signoff")
    return {"dir": folder, "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vref": float(os.environ.get("SIGNOFF_VREF") or 1.2), "seed": int(os.environ.get("SIGNOFF_SEED") or 0)}


# ---- block simulations -----------------------------------------------------------------------
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open|Cannot open|failed!|^Undefined parameter", re.M)


def simulate(run, name, extra=""):
    """Run model/decks/NAME.spice around sar_core at this corner and sample; return its log."""
    title, body = (ROOT / "model" / "decks" / f"{name}.spice").read_text().split("\n", 1)
    deck = "\n".join([title, f'.include "{run["header"]}"', f'.include "{run["netlist"]}"',
                      f'.include "{ROOT}/spice/sar_core.spice"', extra, body, ".end", ""]).replace("$ROOT", str(ROOT))
    path = run["dir"] / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=run["dir"], capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run["dir"] / f"{name}.log").write_text(log)
    if done.returncode or ERROR.search(log):
        bad = next((line for line in log.splitlines() if ERROR.search(line)), f"exit {done.returncode}")
        fail(f"the {name} deck failed ({bad.strip()}); see {path.with_suffix('.log')}")
    return log


def pairs(path):
    """{name: value} of 'name value' lines, comments left out."""
    if not path.exists():
        fail(f"no {path.name} in {path.parent}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and not words[0].startswith("#"):
            found[words[0]] = float(words[1])
    return found


def level_table(path, columns):
    """The rows of a deck's whitespace table below its header line."""
    if not path.exists():
        fail(f"no {path.name} in {path.parent}")
    rows = np.array([line.split() for line in path.read_text().splitlines()[1:] if line.strip()], dtype=float)
    if rows.shape != (13, columns):
        fail(f"{path.name}: 13 levels of {columns} columns expected, got {rows.tolist()}")
    return rows


def array(run):
    simulate(run, "array")
    got = pairs(run["dir"] / "array.txt")
    want = [f"w_{side}{bit}" for side in "pn" for bit in range(1, 8)] + ["kdd_p", "kdd_n", "ct_p", "ct_n"]
    if missing := [name for name in want if name not in got]:
        fail(f"array.txt lacks {', '.join(missing)}")
    return got


def track(run):
    simulate(run, "track")
    taus = level_table(run["dir"] / "track.txt", 3)
    if np.any(taus[:, 1:] <= 0):
        fail(f"track.txt: 13 levels of positive time constants expected, got {taus.tolist()}")
    ramps = level_table(run["dir"] / "inject.txt", 5)
    if np.any(np.abs(ramps[:, 1:]) > 0.05):
        fail(f"inject.txt: 13 levels of held errors under 50 mV expected, got {ramps.tolist()}")
    # e = inj + slope * delay on the two ramps of 0.5 V/us (0.5 mV/ns)
    slope = 0.5e-3
    inj = np.column_stack([(ramps[:, 1] + ramps[:, 2]) / 2, (ramps[:, 3] + ramps[:, 4]) / 2])
    delay = np.column_stack([(ramps[:, 1] - ramps[:, 2]) / (2 * slope), (ramps[:, 3] - ramps[:, 4]) / (2 * slope)])
    settle = pairs(run["dir"] / "settle.txt")
    if not settle.get("tau_dac", 0) > 0 or not 0 < settle.get("t_se", 0) < 5:
        fail(f"settle.txt: no positive tau_dac or sample-to-en delay ({settle})")
    return np.hstack([taus, inj, delay]), settle


def comparator(run):
    simulate(run, "comparator")
    flips = pairs(run["dir"] / "flips.txt")
    if sorted(flips) != ["vhigh", "vlow", "vnom"] or any(abs(value) > 0.0299 for value in flips.values()):
        fail(f"flips.txt: three flip points inside +-30 mV expected, got {flips}")
    decision = pairs(run["dir"] / "decision.txt")
    if not 0 < decision.get("t_dec", 0) < 25:
        fail(f"decision.txt: decision time {decision.get('t_dec')} ns is not inside the clock's high phase")
    return {"vos": flips["vnom"], "vos_slope": (flips["vhigh"] - flips["vlow"]) / 0.2, "t_dec": decision["t_dec"]}


def instant(run):
    simulate(run, "instant", (ROOT / "benches" / "logic_cosim.spice").read_text())
    got = pairs(run["dir"] / "instant.txt")
    if not 0 < got.get("t_open", 0) < 5:
        fail(f"instant.txt: t_open {got.get('t_open')} ns is not a sampling delay")
    return got["t_open"]


def declared_noise():
    """The system benches' declared comparator noise and the plate capacitance it is scaled to."""
    text = (ROOT / "benches" / "noise_inj.spice").read_text()
    values = {}
    for name in ("sigma_inj_mv", "ct_ff", "cc_ff"):
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([\d.eE+-]+)\s*$", text)
        if not match:
            fail(f"benches/noise_inj.spice has no .param {name}")
        values[name] = float(match[1])
    return values


# ---- parameters ------------------------------------------------------------------------------
def parameters(run):
    weights = array(run)
    table, settle = track(run)
    tau_dac = settle["tau_dac"]
    cmp = comparator(run)
    t_open = instant(run)
    noise = declared_noise()

    # the injected draw reaches a plate through cc onto its own C_T (benches/noise_inj.spice)
    ct_ff = (weights["ct_p"] + weights["ct_n"]) / 2 * 1e15
    sigma_nz = noise["sigma_inj_mv"] * 1e-3 * (noise["ct_ff"] + noise["cc_ff"]) / (ct_ff + noise["cc_ff"])
    kelvin = run["temp"] + 273.15
    params = {
        "vdd": run["vdd"], "vref": run["vref"], "vrefn": 0.0,
        "w_p": [weights[f"w_p{bit}"] for bit in range(7, 0, -1)],
        "w_n": [weights[f"w_n{bit}"] for bit in range(7, 0, -1)],
        "kdd_p": weights["kdd_p"], "kdd_n": weights["kdd_n"],
        "t_logic": t_open - settle["t_se"], "vos": cmp["vos"], "vos_slope": cmp["vos_slope"], "t_dec": cmp["t_dec"],
        "tau_dac": tau_dac, "sigma_nz": sigma_nz,
        "sigma_kt_p": math.sqrt(BOLTZMANN * kelvin / weights["ct_p"]),
        "sigma_kt_n": math.sqrt(BOLTZMANN * kelvin / weights["ct_n"]),
        "lvl": table[:, 0].tolist(), "tau_p": table[:, 1].tolist(), "tau_n": table[:, 2].tolist(),
        "inj_p": table[:, 3].tolist(), "inj_n": table[:, 4].tolist(),
        "dly_p": table[:, 5].tolist(), "dly_n": table[:, 6].tolist(),
    }
    lines = [f"{name} " + (" ".join(f"{v:.9g}" for v in value) if isinstance(value, list) else f"{value:.9g}")
             for name, value in params.items()]
    (run["dir"] / "params.txt").write_text("\n".join(lines) + "\n")

    # the block figures, as printed figures of the run
    say("ct_p_ff", weights["ct_p"] * 1e15)
    say("ct_n_ff", weights["ct_n"] * 1e15)
    say("gain_p", sum(params["w_p"]) / (254 / 256))
    say("kdd_diff", weights["kdd_p"] - weights["kdd_n"])
    say("tau_track_mid_ns", float(np.interp(0.9, table[:, 0], table[:, 1])))
    say("inj_gain", float(np.polyfit(2 * table[:, 0] - 1.8, table[:, 3] - table[::-1, 4], 1)[0]))
    say("delay_mid_ns", float(np.interp(0.9, table[:, 0], table[:, 5])))
    say("tau_dac_ns", tau_dac)
    say("vos_mv", cmp["vos"] * 1e3)
    say("vos_slope_mv_per_v", cmp["vos_slope"] * 1e3)
    say("t_dec_ns", cmp["t_dec"])
    say("t_open_ns", t_open)
    say("sigma_nz_mv", sigma_nz * 1e3)
    return params


# ---- the model in Icarus ---------------------------------------------------------------------
def build(run):
    sources = [ROOT / "model" / "tb_record.sv", ROOT / "model" / "sar_core_model.sv", ROOT / "rtl" / "sar_logic.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, sources)], cwd=run["dir"],
                          capture_output=True, text=True)
    if done.returncode:
        fail(f"iverilog failed:\n{done.stdout}{done.stderr}")


def draws(run, name, n):
    """Unit draws of a record: the system benches' for the 32-point records, else seeded by record and sample."""
    if name.startswith("sndr32"):
        seq = noise_seq.read()
        nz, kp, kn = seq["nz"], seq["kp"], seq["kn"]
    else:
        rng = np.random.default_rng([run["seed"], list(RECORDS).index(name)])
        nz, kp, kn = rng.standard_normal(10 * n + 20), rng.standard_normal(n + 2), rng.standard_normal(n + 2)
    (run["dir"] / f"{name}.nz").write_text("\n".join(f"{v:.6f}" for v in nz) + "\n")
    (run["dir"] / f"{name}.kt").write_text("\n".join(f"{p:.6f} {q:.6f}" for p, q in zip(kp, kn)) + "\n")


def record(run, name):
    spec = RECORDS[name]
    n = spec["n"]
    draws(run, name, n)
    fin = spec["cycles"] / n * FS
    phase = sndr32_phase(spec["cycles"]) if name.startswith("sndr32") else 0.0
    args = [f"+params=params.txt", f"+nz={name}.nz", f"+kt={name}.kt", f"+out={name}.codes", f"+n={n}",
            f"+amp={spec['amp']}", f"+fin={fin!r}", f"+phase={phase}", f"+vdd={run['vdd']}",
            f"+rip={spec['rip']}", f"+fr={SPUR_BIN / FFT_N * FS!r}"]
    if "step" in spec:
        args.append(f"+step={spec['step']}")
    done = subprocess.run(["vvp", "-n", "model.vvp", *args], cwd=run["dir"], capture_output=True, text=True)
    (run["dir"] / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout or "ERROR" in done.stdout:
        fail(f"the {name} record failed in vvp; see {run['dir'] / (name + '.log')}")
    codes = [int(line) for line in (run["dir"] / f"{name}.codes").read_text().split()]
    if len(codes) != n:
        fail(f"the {name} record has {len(codes)} codes, not {n}")
    return codes


# ---- figures ---------------------------------------------------------------------------------
def main():
    if FFT_N < 256 or FFT_N & (FFT_N - 1):
        fail(f"MODEL_FFT_N={FFT_N}: the record's length is a power of two of at least 256")
    run = settings()
    (run["dir"] / "records.txt").write_text("".join(f"{name} {spec['n']} {spec['cycles']} {SPUR_BIN if name == 'spur' else 0}\n"
                                                    for name, spec in RECORDS.items()))
    parameters(run)
    build(run)

    # a code of nominal width at mid-scale, where a sine dwells least, gets N * LSB / (pi * A) hits
    spec = RECORDS["density"]
    ideal_hits = spec["n"] * 2.4 / 256 / (math.pi * spec["amp"])
    if ideal_hits < MIN_HITS:
        fail(f"the density record gives a nominal code {ideal_hits:.1f} hits, under {MIN_HITS}")
    density = code_density(record(run, "density"), stimulus="sine", min_hits_per_code=MIN_HITS)
    say("density_hits_nominal", ideal_hits)
    say("density_hits_least", int(density["hits"][1:-1].min()))
    say("dnl_lsb", density["dnl_max"])
    say("inl_lsb", density["inl_max"])
    say("missing_codes", len(density["missing"]))

    sndr = record(run, "sndr")
    figures = spectrum_figures(sndr, RECORDS["sndr"]["cycles"])
    say("sndr_db", figures["sndr_db"])
    say("sfdr_db", figures["sfdr_db"])
    say("hd3_dbc", harmonic_dbc(sndr, RECORDS["sndr"]["cycles"], 3))

    spur = record(run, "spur")
    say("spur_below_fs_db", spur_below_fs_db(spur, RECORDS["spur"]["cycles"], SPUR_BIN))

    short = record(run, "sndr32")
    say("sndr32_db", spectrum_figures(short, RECORDS["sndr32"]["cycles"])["sndr_db"])
    print("# sndr32 codes: " + " ".join(map(str, short)))

    # the 32-point record against input frequency
    for cycles in SWEEP:
        codes = record(run, f"sndr32_f{cycles}")
        say(f"sndr32_f{cycles}_db", spectrum_figures(codes, cycles)["sndr_db"])
        print(f"# sndr32_f{cycles} codes: " + " ".join(map(str, codes)))

    used = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    say("cpu_s", used)


if __name__ == "__main__":
    main()
