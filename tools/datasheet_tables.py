#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# datasheet_tables.py: the datasheet's generated tables from a sign-off run
# ---------------------------------------------------------------------------------------------
"""Rewrites the generated sections of doc/datasheet.md from a finished `signoff run`.

    python3 tools/datasheet_tables.py --run build/signoff/scarp_telem --name "CI run of 080806a"

Sections between `<!-- generated: NAME -->` and `<!-- end: NAME -->`:
    rows       every row of the sign-off configuration at every corner: limit, figure, margin, view
    frequency  the model's 32-point SNDR at M/32 of fs over the mismatch samples of each corner
    area       device area of each leaf block from its netlist (W x L of every transistor, MIM area)
"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import fft as model_fft     # noqa: E402  model/fft.py

DATASHEET = ROOT / "doc" / "datasheet.md"

# what each bench simulates
VIEWS = {
    "model": "model, extracted blocks", "rtl": "RTL", "logic": "RTL and model", "flow": "routed logic",
    "tgate": "extracted tgate", "comparator": "extracted strongarm", "cmp_offset": "extracted clock buffer, strongarm and latch",
    "cosim_smoke": "RTL, ideal analog", "aggressor_check": "kit cells", "cdac": "extracted array",
}
EXTRACTED = "transistors, extracted blocks"


def rows(run):
    config = tomllib.loads((ROOT / "signoff" / "scarp_telem.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "scarp_telem.limits.toml").read_text())
    specs = limits["spec"] + config["spec"]
    figures = json.loads((run / "report.json").read_text())["figures"]
    values = {}
    for row in csv.DictReader((run / "spec" / "values.csv").open()):
        values.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["unit"]))

    # mismatch samples: one line a corner, the worst sample or the row's statistic
    def gathered(spec, found):
        corners = {}
        for where, value, unit in found:
            corner = re.split(r" sample|, ", where)[0]
            corners.setdefault(corner, []).append((value, unit, where != corner))
        for corner, entries in corners.items():
            numbers = [value for value, _, _ in entries]
            unit, sampled = entries[0][1], entries[0][2]
            if not sampled:
                yield corner, numbers[0], unit, ""
            elif spec.get("statistic"):
                yield corner, figures[f"spec.{spec['name']}"], unit, f"{spec['statistic']} over {spec['samples']} samples"
            else:
                worst = min(numbers) if "min" in spec and "max" not in spec else max(numbers, key=abs)
                yield corner, worst, unit, f"worst of {len(numbers)} samples"
    lines = ["| row | where | limit | figure | margin | view |", "|---|---|---|---|---|---|"]
    for spec in specs:
        name, bench = spec["name"], spec["figure"].split(".")[0]
        view = VIEWS.get(bench, EXTRACTED)
        if "min" in spec and "max" in spec:
            limit = f"{spec['min']:g} to {spec['max']:g}"
        elif "min" in spec:
            limit = f"at least {spec['min']:g}"
        elif "max" in spec:
            limit = f"at most {spec['max']:g}"
        else:
            limit = "printed"
        found = values.get(name)
        if not found:
            lines.append(f"| {name} | | {limit} {spec.get('unit', '')} | not measured | | {view} |")
            continue
        for where, value, unit, note in gathered(spec, found):
            distances = [value - spec[bound] if bound == "min" else spec[bound] - value for bound in ("min", "max") if bound in spec]
            margin = f"{min(distances):.3g}" if distances else ""
            shown = f"{value:.4g}" + (f" ({note})" if note else "")
            lines.append(f"| {name} | {where} | {limit} {unit} | {shown} | {margin} | {view} |")
    return "\n".join(lines)


# ---- SNDR against input frequency ------------------------------------------------------------
def frequency(run):
    limits = tomllib.loads((ROOT / "signoff" / "scarp_telem.limits.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    sweeps = {corner: model_fft.sweeps(run, corner) for corner in corners}
    if missing := [corner for corner in corners if not sweeps[corner]]:
        raise SystemExit(f"datasheet_tables: no model run with mismatch samples at {', '.join(missing)} in {run}")
    lines = ["| input | " + " | ".join(f"{corner} ({len(sweeps[corner])} samples)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for cycles in sorted(sweeps[corners[0]][0]):
        cells = []
        for corner in corners:
            figures = [sweep[cycles] for sweep in sweeps[corner]]
            cells.append(f"{min(figures):.2f} / {sum(figures) / len(figures):.2f}")
        lines.append(f"| {cycles}/32 fs, {cycles * 62.5:g} kHz | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ---- area ------------------------------------------------------------------------------------
def sizes():
    """The size include's parameters (spice/sizes.spice), by name."""
    found = {}
    for line in (ROOT / "spice" / "sizes.spice").read_text().splitlines():
        if line.startswith(".param"):
            found.update({name: float(value) for name, value in re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", line)})
    return found


def device_area(path, known):
    """W x L of every transistor and MIM capacitor of a netlist, in um^2 (the gate or plate area)."""
    total = 0.0
    for line in path.read_text().replace("\n+", " ").splitlines():
        if line.startswith("*") or not re.match(r"(?i)^x", line):
            continue
        words = dict(re.findall(r"\b([wl])=(\{[^}]*\}|[\d.eE+-]+)", line))
        if "w" in words and "l" in words:
            w, l = (eval(words[key].strip("{}"), {}, dict(known)) for key in "wl")
            total += float(w) * float(l)
    return total


def outline(cell):
    """Width and height of a drawn block's GDS, in um, or None where it is not drawn."""
    path = ROOT / "build" / "layout" / f"{cell}.gds"
    if not path.exists():
        return None
    import gdstk
    library = gdstk.read_gds(str(path))
    (x0, y0), (x1, y1) = next(top for top in library.top_level() if top.name == cell).bounding_box()
    return x1 - x0, y1 - y0


def area(run):
    known = sizes()
    lines = ["| block | area | how it is counted |", "|---|---|---|"]
    for cell in ["tgate", "bit1_sampler", "clock_buffer", "strongarm", "sr_latch", "dac_driver", "cdac"]:
        count = {"tgate": 2, "bit1_sampler": 2, "dac_driver": 2}.get(cell, 1)
        times = f" (x{count})" if count > 1 else ""
        drawn = outline(cell)
        if drawn:
            width, height = drawn
            script = "layout/cdac.py, make array" if cell == "cdac" else "make layout"
            lines.append(f"| {cell}{times} | {width:.1f} x {height:.1f} um = {width * height:,.0f} um^2".replace(",", " ")
                         + (" each" if count > 1 else "")
                         + f" | drawn outline ({script}) |")
        else:
            value = device_area(ROOT / "spice" / f"{cell}.spice", known) * count
            lines.append(f"| {cell}{times} | {value:.0f} um^2 | device W x L, schematic (not drawn) |")
    lines.append("| input capacitors | 512 um^2 | two 16 x 16 um MIM units (spice/sar_core.spice) |")
    value = device_area(ROOT / "spice" / "decap.spice", known)
    lines.append(f"| decap (x2, vdda and vddd) | 2 x {value:.0f} um^2 | MOS gate W x L, schematic (not drawn) |")
    lines.append("| sar_logic | 60 x 60 um = 3 600 um^2 (cells 1 448 um^2) | routed die of the OpenROAD flow (make flow) |")
    return "\n".join(lines)


def replace(text, name, body):
    pattern = re.compile(rf"(<!-- generated: {name} -->\n).*?(<!-- end: {name} -->)", re.S)
    if not pattern.search(text):
        raise SystemExit(f"datasheet_tables: doc/datasheet.md has no section {name}")
    return pattern.sub(lambda match: match[1] + body + "\n" + match[2], text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "scarp_telem")
    parser.add_argument("--name", required=True, help="the run's name, as the datasheet cites it")
    args = parser.parse_args()
    text = DATASHEET.read_text()
    note = f"Generated by tools/datasheet_tables.py from the {args.name}.\n\n"
    text = replace(text, "rows", note + rows(args.run))
    text = replace(text, "frequency", note + "SNDR in dB, worst / mean over the samples.\n\n" + frequency(args.run))
    text = replace(text, "area", "Generated by tools/datasheet_tables.py from the netlists and the drawn blocks' GDS.\n\n" + area(args.run))
    DATASHEET.write_text(text)
    print("datasheet_tables: doc/datasheet.md")


if __name__ == "__main__":
    sys.exit(main())
