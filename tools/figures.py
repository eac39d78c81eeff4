#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# figures.py: the datasheet's plots from a sign-off run
# ---------------------------------------------------------------------------------------------
"""Writes doc/fig_*.png from a finished `signoff run`.

    python3 tools/figures.py [--run build/signoff/scarp_telem]

Reads the run's spec/values.csv (SNDR at every corner), its nominal model run at tt (spectrum and
code density) and its settle run at ss_cold (strobes.txt). Each plot's title names what it shows;
the datasheet names the run. The layout's plot is layout/plot.py's doc/cdac_layout.png.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import matplotlib                                # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                  # noqa: E402

import fft as model_fft                           # noqa: E402  model/fft.py
from scarp import code_density, spectrum_figures  # noqa: E402

LSB = 2.4 / 256
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE = (6.4, 3.0)


def need(path):
    if not path.exists():
        raise SystemExit(f"figures: {path} is missing")
    return path


def codes(path):
    return [int(word) for word in need(path).read_text().split()]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=100)
    plt.close(figure)
    print(f"figures: doc/{name}")


# ---- model spectrum --------------------------------------------------------------------------
def spectrum(run):
    folder = run / "spec" / "model" / "tt"
    need(folder / "records.txt")
    spur = model_fft.records(folder)["spur"]
    model_fft.plot(ROOT / "doc" / "fig_spectrum.png", spur, spectrum_figures(spur["codes"], spur["cycles"]), "tt")
    print("figures: doc/fig_spectrum.png")


# ---- code density ----------------------------------------------------------------------------
def density(run):
    folder = run / "spec" / "model" / "tt"
    result = code_density(codes(folder / "density.codes"), stimulus="sine", min_hits_per_code=16)
    code = np.arange(1, 255)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    upper.step(code, result["dnl"], where="mid", linewidth=0.7, color="0.2")
    upper.axhline(0.5, color="C3", linewidth=0.6)
    upper.axhline(-0.5, color="C3", linewidth=0.6)
    upper.set(ylabel="DNL (LSB)", ylim=(-0.75, 0.75))
    upper.set_title(f"Model, tt, nominal array: code density (max |DNL| {result['dnl_max']:.2f}, "
                    f"max |INL| {result['inl_max']:.2f} LSB)", fontsize=9)
    lower.plot(code, result["inl"], linewidth=0.7, color="0.2")
    lower.axhline(0.75, color="C3", linewidth=0.6)
    lower.axhline(-0.75, color="C3", linewidth=0.6)
    lower.set(ylabel="INL (LSB)", xlabel="code", ylim=(-1.0, 1.0), xlim=(0, 255))
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    save(figure, "fig_dnl_inl.png")


# ---- settling --------------------------------------------------------------------------------
def settling(run):
    path = run / "spec" / "settle" / "ss_cold" / "strobes.txt"
    rows = np.array([line.split() for line in need(path).read_text().splitlines()[1:]], dtype=float)
    error = np.abs(rows[:, 2] - rows[:, 3]) / LSB
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogy(np.arange(len(error)), np.maximum(error, 1e-5), "o", markersize=3, color="0.2")
    axes.axhline(0.25, color="C3", linewidth=0.8, label="limit 0.25 LSB")
    for start in range(0, len(error), 8):
        axes.axvline(start - 0.5, color="0.8", linewidth=0.5)
    axes.set(xlabel="strobe (eight a conversion: codes 0, 127, 128, 255, 85, 170)", ylabel="error (LSB)",
             ylim=(1e-5, 1))
    axes.set_title("Extracted array with its drivers, ss_cold: top plate at each strobe less its settled value",
                   fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, "fig_settle.png")


# ---- SNDR over the corners -------------------------------------------------------------------
def sndr_corners(run):
    values = {}
    for row in csv.DictReader(need(run / "spec" / "values.csv").open()):
        values[(row["row"], row["where"])] = float(row["value"])
    transistors = [values.get(("sndr_corners", corner), np.nan) for corner in CORNERS]
    model = [values.get(("model_sndr32", "tt"), np.nan), values.get(("model_sndr32_ss_cold", "ss_cold"), np.nan),
             values.get(("model_sndr32_ss_hot", "ss_hot"), np.nan), np.nan, np.nan]
    place = np.arange(len(CORNERS))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(place - 0.2, transistors, 0.4, color="0.35", label="transistors (sndr bench)")
    axes.bar(place + 0.2, model, 0.4, color="0.75", label="model, same record")
    axes.axhline(46, color="C3", linewidth=0.8, label="sndr, 46 dB at tt")
    axes.axhline(47, color="C1", linewidth=0.8, linestyle="--", label="sndr_corners, 47 dB")
    axes.set(xticks=place, xticklabels=CORNERS, ylabel="SNDR (dB)", ylim=(40, 54))
    axes.set_title("32-point record at 7/32 fs, full scale, aggressor running", fontsize=9)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    save(figure, "fig_sndr_corners.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "scarp_telem")
    args = parser.parse_args()
    spectrum(args.run)
    density(args.run)
    settling(args.run)
    sndr_corners(args.run)


if __name__ == "__main__":
    main()
