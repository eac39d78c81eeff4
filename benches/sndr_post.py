# ---------------------------------------------------------------------------------------------
# sndr_post.py: SNDR, SFDR, ENOB and HD3 of the 32-point record
# ---------------------------------------------------------------------------------------------

import numpy as np

import syspost
from scarp import spectrum_figures
from scarp.fft import harmonic_dbc

LSB = 2.4 / 256
FS = 2e6
FINE_STEPS = 2**12
FINE_BITS = 21

# input cycles in the record: the sndr records write them, the track bench runs at 7
CYCLES = int(syspost.table("record.txt")["cycles"][0]) if (syspost.folder() / "record.txt").exists() else 7
columns = syspost.table()

# Track bench: the held top plates through an ideal quantiser with the array's range,
# +-1.2 V * 256 Cu / C_T, and in 1/4096 LSB steps over +-256 LSB for the unquantised figures.
if "held_v" in columns:
    held = np.array(columns["held_v"])
    scale = syspost.table("array.txt")["ct_cu"][0] / 256
    codes = [int(code) for code in np.clip(np.floor(held * scale / LSB + 128), 0, 255)]
    fine = np.round(held / LSB * FINE_STEPS + 2 ** (FINE_BITS - 1))
    syspost.say("sndr_held_db", spectrum_figures(fine, CYCLES, FINE_BITS)["sndr_db"])
    syspost.say("hd3_held_dbc", harmonic_dbc(fine, CYCLES, 3, FINE_BITS))

    # the held fundamental against the input's: gain, and lag behind the sampling instant
    ratio = np.fft.rfft(held)[CYCLES] / np.fft.rfft(columns["input_v"])[CYCLES]
    syspost.say("gain_held", abs(ratio))
    syspost.say("gain_net", abs(ratio) * scale)
    syspost.say("lag_ns", -np.angle(ratio) / (2 * np.pi * CYCLES / 32 * FS) * 1e9)
else:
    codes = columns["code"]

if len(codes) != 32:
    raise SystemExit(f"post: the sndr record needs 32 conversions, codes.txt has {len(codes)}")
figures = spectrum_figures(codes, CYCLES)
syspost.say("sndr_db", figures["sndr_db"])
syspost.say("sfdr_db", figures["sfdr_db"])
syspost.say("enob", figures["enob"])
syspost.say("hd3_dbc", harmonic_dbc(codes, CYCLES, 3))
syspost.say("clipped", sum(code in (0, 255) for code in codes))
print("# codes: " + " ".join(map(str, codes)))
syspost.say("cpu_s_per_us", syspost.cpu_per_us(16.16))
