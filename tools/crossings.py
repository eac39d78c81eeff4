#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# crossings.py: benches at the crossed corners
# ---------------------------------------------------------------------------------------------
"""Run every bench of crossings/crossings.toml at its crossings and write doc/crossings.md.

    python3 tools/crossings.py [--jobs N] [--bench NAME ...] [--corner NAME ...]

Each run is `signoff sim crossings/crossings.toml BENCH --corner C -j 1 --out build/crossings/BENCH_C`.
A bench runs at the corners of its rows (every crossing unless a row names fewer). The verdict of
each row is the one signoff writes in the run's spec/table.md. Exits 1 when a run measured
nothing, after writing the document; a missed row is printed and written, and exits 0.
"""

import argparse
import csv
import datetime
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
RUNS = Path("build/crossings")
DOC = Path("doc/crossings.md")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR_LINE = re.compile(r"error|too small|singular|interrupted|aborted", re.IGNORECASE)

# Figures printed beside each bench's rows, for context
CONTEXT = {
    "tgate":      ["ron_worst_vin", "cb_ff"],
    "comparator": ["delay_ns", "offset_mv", "memory_mv"],
    "cmp_offset": ["delay_clk_ns", "hysteresis_mv"],
    "dac_settle": ["err_lsb", "topp_step_v"],
    "ctop":       ["cp_cu", "cu_ff"],
    "cdac":       ["cu_ff"],
}


# ---- configuration ------------------------------------------------------------------------------

def load_config():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = {c["name"]: c for c in config["corner"]}
    benches = [b["name"] for b in config["bench"]]
    rows = config["spec"]
    return corners, benches, rows


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def plan(corners, benches, rows, only_benches, only_corners):
    """(bench, corner) pairs: each bench at the union of its rows' corners."""
    runs = []
    for bench in benches:
        if only_benches and bench not in only_benches:
            continue
        wanted = set()
        for row in rows:
            if bench_of(row) == bench:
                wanted.update(row.get("corners", corners))
        for corner in corners:
            if corner in wanted and (not only_corners or corner in only_corners):
                runs.append((bench, corner))
    return runs


# ---- one run ------------------------------------------------------------------------------------

def run_one(bench, corner, lock):
    out = RUNS / f"{bench}_{corner}"
    # signoff takes only an empty or its own run folder, so its output goes beside it
    log = RUNS / f"{bench}_{corner}.log"
    if out.exists():
        shutil.rmtree(out)
    RUNS.mkdir(parents=True, exist_ok=True)
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    with lock:
        print(f"crossings: {bench} at {corner}", flush=True)
    with open(log, "w") as stream:
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time (its simulator included), even with two at once
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    with lock:
        print(f"crossings: {bench} at {corner} done, exit {proc.returncode}, {cpu_s:.1f} CPU s", flush=True)
    return {"bench": bench, "corner": corner, "exit": proc.returncode, "cpu_s": cpu_s, "out": out, "log": log}


def read_figures(result):
    """Every 'name = number' line of the run's logs (simulator and post script), last value kept."""
    folder = result["out"] / "spec" / result["bench"] / result["corner"]
    figures, errors = {}, []
    for path in (result["log"], folder / "run.log", folder / "post.log"):
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
            elif ERROR_LINE.search(line) and not errors:
                errors.append(line.strip()[:200])
    return figures, errors


def read_verdicts(result, rows):
    """Row name -> (value or None, status) from the run's spec/values.csv and spec/table.md."""
    spec = result["out"] / "spec"
    values = {}
    if (spec / "values.csv").exists():
        with open(spec / "values.csv") as stream:
            for line in csv.DictReader(stream):
                values[line["row"]] = float(line["value"])
    statuses = {}
    if (spec / "table.md").exists():
        for line in (spec / "table.md").read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) >= 8:
                statuses[cells[0]] = cells[7]
    # signoff's own reason for a row it could not measure
    causes = {}
    if result["log"].exists():
        for line in result["log"].read_text(errors="replace").splitlines():
            match = re.match(r"row (\w+), not measured: (.*)", line)
            if match:
                causes[match.group(1)] = match.group(2).split("; see ")[0]
    verdicts = {}
    for row in rows:
        if bench_of(row) == result["bench"]:
            status = statuses.get(row["about"], "not measured")
            verdicts[row["name"]] = (values.get(row["name"]), status, causes.get(row["name"]))
    return verdicts


# ---- document -----------------------------------------------------------------------------------

def commit_stamp():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head + ("+" if dirty else "")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def number(value):
    if value is None:
        return "none"
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        return f"{value:.3g}"
    return f"{value:.4g}"


def verdict_word(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("not measured"):
        return "NOT MEASURED"
    return "MISSED"


def write_doc(corners, rows, results, stamp, started):
    names = [c for c in corners if any(r["corner"] == c for r in results)]
    lines = [
        "# Corners crossed",
        "",
        f"Generated by tools/crossings.py (`make crossings`) on commit {stamp}, {started}. "
        "Do not edit by hand.",
        "",
        "The block benches and the whole converter's dcl and cm_range benches run here at crossed",
        "corners within the supply (1.62 to 1.98 V) and temperature (0 to 105 C) ranges: slow devices",
        "cold, fast devices hot at the low supply, the passives against the devices, and the skewed",
        "devices at the low supply. Each bench is judged at every crossing by the project's own rows on",
        "its figures, with the same limits (crossings/crossings.toml). The sign-off does not run these;",
        "its ss_cold, tt and ff_cold appear here for the rows that do not name them. Every figure is from",
        "the capacitance-only extractions of the drawn array and of the drawn blocks around it, with",
        "bit 1's samplers and the decaps as schematics.",
        "",
        "## 1. Crossings",
        "",
        "Each crossing is one process corner of the kit's devices, its passives, supply and temperature.",
        "",
        "| crossing | devices | res, cap | vdd (V) | temperature (C) |",
        "|---|---|---|---|---|",
    ]
    for name in names:
        c = corners[name]
        passives = f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}"
        lines.append(f"| {name} | {c['process']} | {passives} | {c['vdd']:g} | {c['temp']:g} |")

    lines += [
        "",
        "## 2. Results",
        "",
        "The table below gives each row's figure at each crossing, with signoff's verdict; a blank cell",
        "is a crossing that the row does not name.",
        "",
        "| row | figure | limit | " + " | ".join(names) + " |",
        "|---|---|---|" + "---|" * len(names),
    ]
    index = {(r["bench"], r["corner"]): r for r in results}
    misses = []
    for row in rows:
        bench = bench_of(row)
        cells = []
        for name in names:
            result = index.get((bench, name))
            if result is None:
                cells.append("")
                continue
            value, status, cause = result["verdicts"][row["name"]]
            word = verdict_word(status)
            cells.append(f"{number(value)} {word}")
            if word != "met":
                misses.append((row, name, value, word, result, cause))
        if any(cells):
            lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + " |")

    lines += ["", "## 3. Misses", ""]
    if not misses:
        lines.append("Every row is met at every crossing that it names.")
    else:
        lines.append("The rows below were missed or not measured; the figure and the run folder are given.")
        lines.append("")
        for row, name, value, word, result, cause in misses:
            detail = f"{row['figure']} = {number(value)} {row.get('unit', '')}".rstrip()
            if word == "NOT MEASURED":
                reason = cause or (result["errors"][0] if result["errors"] else "")
                detail = "no figure" + (f" ({reason})" if reason else "")
            lines.append(f"- {row['name']} at {name}: {detail}, limit {limit_text(row)} "
                         f"(run in {result['out']}).")

    lines += [
        "",
        "## 4. Other printed figures",
        "",
        "These figures are printed by the same runs and judged by no row; they place the results above.",
        "",
        "| figure | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]
    for bench, extra in CONTEXT.items():
        for figure in extra:
            cells = [number(index[(bench, n)]["figures"].get(figure)) if (bench, n) in index else ""
                     for n in names]
            if any(cells):
                lines.append(f"| {bench}.{figure} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## 5. CPU time",
        "",
        "CPU time of each run in seconds (signoff and ngspice, user and system), one simulator thread.",
        "",
        "| bench | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]
    for bench in dict.fromkeys(r["bench"] for r in results):
        cells = [f"{index[(bench, n)]['cpu_s']:.1f}" if (bench, n) in index else "" for n in names]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    total = sum(r["cpu_s"] for r in results)
    lines += ["", f"All {len(results)} runs took {total / 60:.1f} CPU minutes."]
    slowest = max(results, key=lambda r: r["cpu_s"])
    note = (f"The longest run is {slowest['bench']} at {slowest['corner']}, {slowest['cpu_s'] / 60:.1f} CPU minutes")
    if slowest["cpu_s"] <= 300:
        note += ", so every bench runs whole at every crossing (the comparator's S-curve included)."
    else:
        note += ", past the 5 CPU minutes allowed for one run here."
    lines += [note, ""]
    (ROOT / DOC).write_text("\n".join(lines))
    return misses


# ---- main ---------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, at most the machine's cores")
    parser.add_argument("--bench", nargs="*", default=[], help="only these benches")
    parser.add_argument("--corner", nargs="*", default=[], help="only these crossings")
    args = parser.parse_args()
    os.chdir(ROOT)

    corners, benches, rows = load_config()
    runs = plan(corners, benches, rows, args.bench, args.corner)
    if not runs:
        print("crossings: nothing to run", file=sys.stderr)
        return 1
    stamp = commit_stamp()
    started = datetime.date.today().isoformat()

    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, os.cpu_count() or 1))) as pool:
        results = list(pool.map(lambda job: run_one(*job, lock), runs))
    for result in results:
        result["figures"], result["errors"] = read_figures(result)
        result["verdicts"] = read_verdicts(result, rows)

    misses = write_doc(corners, rows, results, stamp, started)
    print(f"crossings: wrote {DOC}, {len(misses)} rows missed or not measured")
    for row, name, value, word, _, _ in misses:
        print(f"crossings: {word} {row['name']} at {name}: {number(value)} {row.get('unit', '')}")
    # A missed row is a result, written and printed; only a row that no run measured fails the target.
    return 1 if any(word != "MISSED" for _, _, _, word, _, _ in misses) else 0


if __name__ == "__main__":
    sys.exit(main())
