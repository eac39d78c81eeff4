#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# fft.py: the model's spectrum from a model bench run
# ---------------------------------------------------------------------------------------------
"""Prints SNDR, SFDR, ENOB and the ripple spur of a model run, and plots the spur record.

    python3 model/fft.py RUN_FOLDER [--png FILE]     (make fft N=4096 CORNER=tt)

RUN_FOLDER is a model bench run (build/fft/CORNER/spec/model/CORNER): its records.txt gives each
record's length, input bin and spur bin, and NAME.codes its codes.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scarp import spectrum_figures             # noqa: E402
from scarp.fft import spur_below_fs_db         # noqa: E402


def records(folder):
    table = {}
    for line in (folder / "records.txt").read_text().splitlines():
        name, n, cycles, spur = line.split()
        codes = [int(word) for word in (folder / f"{name}.codes").read_text().split()]
        if len(codes) != int(n):
            raise SystemExit(f"fft: {name}.codes has {len(codes)} codes, not {n}")
        table[name] = dict(codes=codes, cycles=int(cycles), spur=int(spur))
    return table


def sweep(folder):
    """{M: SNDR in dB} of a run's 32-point records at M/32 of fs (sndr32_fM, model/bench.py)."""
    return {record["cycles"]: spectrum_figures(record["codes"], record["cycles"])["sndr_db"]
            for name, record in records(folder).items() if name.startswith("sndr32_f")}


def sweeps(run, corner):
    """[{M: SNDR}] of a sign-off run's model runs with mismatch samples at one corner."""
    folders = sorted((run / "spec" / "model").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    return [sweep(folder) for folder in folders]


def plot(path, record, figures, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    n = len(record["codes"])
    bins = figures["bins_dbfs"]
    frequency = np.arange(len(bins)) / n * 2.0
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency[1:], bins[1:], linewidth=0.6, color="0.2")
    axes.plot(frequency[record["spur"]], bins[record["spur"]], "o", markersize=4, fillstyle="none", color="C3",
              label=f"ripple spur, {bins[record['spur']]:.1f} dBFS")
    axes.set_xlim(0, 1.0)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"model, {n} points, {corner}: input at {record['cycles']}/{n} fs, "
                   f"50 mV ripple at {record['spur']}/{n} fs", fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--png", type=Path)
    args = parser.parse_args()
    table = records(args.folder)

    sndr = table["sndr"]
    figures = spectrum_figures(sndr["codes"], sndr["cycles"])
    spur = table["spur"]
    spur_figures = spectrum_figures(spur["codes"], spur["cycles"])
    print(f"points = {len(sndr['codes'])}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"enob = {figures['enob']:.2f}")
    print(f"spur_below_fs_db = {spur_below_fs_db(spur['codes'], spur['cycles'], spur['spur']):.2f}")
    if args.png:
        args.png.parent.mkdir(parents=True, exist_ok=True)
        plot(args.png, spur, spur_figures, args.folder.name)
        print(f"fft: {args.png}")


if __name__ == "__main__":
    main()
