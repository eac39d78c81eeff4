# ---------------------------------------------------------------------------------------------
# syspost.py: run-folder reading shared by the post scripts
# ---------------------------------------------------------------------------------------------
# Anything missing or unparsed stops the post script, so a bench that did not run gives no figure.

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise SystemExit("post: SIGNOFF_DIR is not set")
    return Path(where)


def table(name="codes.txt"):
    """{column: [values]} of a whitespace table with a header line; codes rounded to whole codes."""
    path = folder() / name
    if not path.exists():
        raise SystemExit(f"post: the deck wrote no {name} in {path.parent}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    head, rows = lines[0], lines[1:]
    if not rows or any(len(row) != len(head) for row in rows):
        raise SystemExit(f"post: {path} has no rows, or a row without {len(head)} columns")
    try:
        columns = {name: [float(row[i]) for row in rows] for i, name in enumerate(head)}
    except ValueError as error:
        raise SystemExit(f"post: {path}: {error}") from None
    if "code" in columns:
        raw = columns["code"]
        if any(abs(value - round(value)) > 0.05 for value in raw):
            raise SystemExit(f"post: {path}: a code read between levels ({raw}): the read-out instant missed valid")
        columns["code"] = [int(round(value)) for value in raw]
    return columns


def cpu_seconds():
    """CPU seconds of the deck's analyses, from the last `rusage time` in run.log."""
    log = folder() / "run.log"
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace")) if log.exists() else []
    if not found:
        raise SystemExit(f"post: no 'Total analysis time' in {log}: the deck needs `rusage time` after its analyses")
    return float(found[-1])


def cpu_per_us(simulated_us):
    """CPU seconds of the transient per simulated microsecond, from run.log."""
    return cpu_seconds() / simulated_us


def say(name, value):
    print(f"{name} = {value:.6g}")
