#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# figures.py: the datasheet's plots from a sign-off run
# ---------------------------------------------------------------------------------------------
"""Writes doc/fig_*.png from a finished `signoff run`.

    python3 tools/figures.py [--run build/signoff/scarp_telem] [--only FIGURE] [--out FOLDER]

Reads the run's spec/values.csv (SNDR at every corner), its nominal model run at tt (spectrum and
code density), its settle run at ss_cold (strobes.txt) and the codes of its model runs
with mismatch samples (SNDR against input frequency). Each plot's title names what it shows;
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
OUT = ROOT / "doc"


def need(path):
    if not path.exists():
        raise SystemExit(f"figures: {path} is missing")
    return path


def codes(path):
    return [int(word) for word in need(path).read_text().split()]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=100)
    plt.close(figure)
    print(f"figures: {OUT / name}")


# ---- model spectrum --------------------------------------------------------------------------
def spectrum(run):
    folder = run / "spec" / "model" / "tt"
    need(folder / "records.txt")
    spur = model_fft.records(folder)["spur"]
    model_fft.plot(OUT / "fig_spectrum.png", spur, spectrum_figures(spur["codes"], spur["cycles"]), "tt")
    print(f"figures: {OUT / 'fig_spectrum.png'}")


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
def values(run):
    """{(row, where): figure} of the run's spec/values.csv."""
    return {(row["row"], row["where"]): float(row["value"])
            for row in csv.DictReader(need(run / "spec" / "values.csv").open())}


def sndr_corners(run):
    found = values(run)
    transistors = [found.get(("sndr_corners", corner), np.nan) for corner in CORNERS]
    model = [found.get(("model_sndr32", "tt"), np.nan), found.get(("model_sndr32_ss_cold", "ss_cold"), np.nan),
             found.get(("model_sndr32_ss_hot", "ss_hot"), np.nan), np.nan, np.nan]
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


# ---- SNDR against input frequency ------------------------------------------------------------
def ideal_sndr32():
    """SNDR of an ideal quantiser on the 32-point record's inputs, the same set at every odd M."""
    phases = np.pi / 32 + 2 * np.pi * 7 * np.arange(32) / 32
    codes = np.clip(np.floor(1.2 * np.sin(phases) / LSB + 128), 0, 255).astype(int)
    return spectrum_figures(list(codes), 7)["sndr_db"]


def sndr_frequency(run):
    found = values(run)
    figure, axes = plt.subplots(figsize=(8.0, 3.4))
    for index, corner in enumerate(CORNERS):
        sweeps = model_fft.sweeps(run, corner)
        if not sweeps:
            raise SystemExit(f"figures: no model run with mismatch samples at {corner} in {run}")
        cycles = sorted(sweeps[0])
        table = np.array([[sweep[m] for m in cycles] for sweep in sweeps])
        frequency = np.array(cycles) / 32 * 2.0
        axes.fill_between(frequency, table.min(axis=0), table.max(axis=0), color=f"C{index}", alpha=0.15, linewidth=0)
        axes.plot(frequency, table.mean(axis=0), "o-", color=f"C{index}", markersize=3, linewidth=0.9,
                  label=f"{corner} ({len(sweeps)} samples)")

    # the nominal pair at 15/32 of fs and ss_cold
    nyquist = 15 / 32 * 2.0
    axes.plot([nyquist], [found.get(("nyq_sndr_ss_cold", "ss_cold"), np.nan)], "kx", markersize=7,
              label="transistors, ss_cold, quiet")
    axes.plot([nyquist], [found.get(("model_nyq_sndr_ss_cold", "ss_cold"), np.nan)], "k+", markersize=7,
              label="model, ss_cold, nominal")
    axes.axhline(ideal_sndr32(), color="0.5", linewidth=0.8, linestyle=":", label="ideal quantiser, same inputs")
    axes.axhline(46, color="C3", linewidth=0.8, label="46 dB")
    axes.set(xlabel="input frequency (MHz)", ylabel="SNDR (dB)", xlim=(0, 1.0))
    axes.set_title("Model, 32-point record at M/32 fs, full scale: mean and range over mismatch samples",
                   fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(figure, "fig_sndr_frequency.png")


FIGURES = {"spectrum": spectrum, "density": density, "settling": settling, "sndr_corners": sndr_corners,
           "sndr_frequency": sndr_frequency}


def main():
    global OUT
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "scarp_telem")
    parser.add_argument("--only", choices=FIGURES, action="append", help="draw these figures alone")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the PNGs (default doc/)")
    args = parser.parse_args()
    OUT = args.out
    OUT.mkdir(parents=True, exist_ok=True)
    for name in args.only or FIGURES:
        FIGURES[name](args.run)


if __name__ == "__main__":
    main()
