#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# tran_report.py: codes, SNDR and missed rows of make tran
# ---------------------------------------------------------------------------------------------
"""Print the codes, the SNDR and every missed row of one sndr run, from its folder and log.

    python3 tools/tran_report.py RUN_FOLDER SIGNOFF_LOG

Exits 1 when the run wrote no codes (the simulation or its post script failed); a missed row
alone does not fail it, because the converter still converted. Each missed row is marked with
whether signoff/pending lists it.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff/pending"
FIGURES = ("sndr_db", "sfdr_db", "enob", "hd3_dbc")


def pending_rows():
    rows = set()
    for line in PENDING.read_text().splitlines():
        match = re.match(r"scarp_telem:spec:(\w+)\s", line)
        if match:
            rows.add(match.group(1))
    return rows


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    folder, log = Path(sys.argv[1]), Path(sys.argv[2])

    # codes and figures
    posts = sorted(folder.glob("spec/sndr*/*/post.log"))
    text = posts[0].read_text(errors="replace") if posts else ""
    codes = [line for line in text.splitlines() if line.startswith("# codes")]
    if not codes:
        print(f"tran: no codes in {folder}: the simulation or its post script failed (log: {log})")
        return 1
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    print(f"tran: {codes[0][2:]}")
    print("tran: " + ", ".join(f"{name} = {figures[name]}" for name in FIGURES if name in figures))

    # rows that the run misses
    signoff_text = log.read_text(errors="replace") if log.exists() else ""
    misses = re.findall(r"^row (\w+), (missed|not measured)(.*)$", signoff_text, re.MULTILINE)
    listed = pending_rows()
    for name, word, rest in misses:
        state = "open in signoff/pending" if name in listed else "NOT in signoff/pending"
        print(f"tran: row {name} {word}{rest} [{state}]")
    if not misses:
        print("tran: every row of the bench is met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
