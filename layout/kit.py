# ----------------------------------------------------------------------------------------------
# kit.py: the kit's devices from Magic's generator, for gdstk layouts
# ----------------------------------------------------------------------------------------------
"""Kit devices drawn by Magic's sky130 device generator (magic::gencell) and read back with gdstk.

A block's layout script asks for its devices by name, model and size; one batch Magic run draws
them, and the script places the returned cells and draws its own wires.
"""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------------------------
# Kit layers (sky130A libs.tech/magic/sky130A.tech, calma section)
# ---------------------------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc")]
SPACING = 100.0            # um between devices in the generator's scratch cell


# ---------------------------------------------------------------------------------------------
# Device sizes from a block's netlist
# ---------------------------------------------------------------------------------------------
def parameters(path=ROOT / "spice/sizes.spice"):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            values.update({k.lower(): float(v) for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line)})
    return values


def netlist(path, cell, sizes=ROOT / "spice/sizes.spice"):
    """{instance: {"model", "nets", "w", "l", "nf"}} of one subcircuit; w is the total width."""
    params = parameters(sizes)
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    devices, inside = {}, False
    for line in text.splitlines():
        line = line.split("$")[0]
        if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I):
            inside = True
            continue
        if not inside:
            continue
        if re.match(r"\s*\.ends", line, re.I):
            break
        match = re.match(r"\s*(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)", line, re.I)
        if not match:
            continue
        name, *nets, model, rest = match.groups()
        device = {"model": model, "nets": [n.lower() for n in nets], "nf": 1}
        for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", rest):
            if key.lower() in ("w", "l", "nf"):
                expression = re.sub(r"[A-Za-z_]\w*", lambda m: repr(params[m[0].lower()]), value.strip("{}'\""))
                device[key.lower()] = eval(expression, {"__builtins__": {}})
        device["nf"] = int(round(device["nf"]))
        devices[name.lower()] = device
    return devices


# ---------------------------------------------------------------------------------------------
# Magic's generator
# ---------------------------------------------------------------------------------------------
def generate(requests):
    """requests: [(key, model, {gencell parameters})]. Returns {key: gdstk.Cell}, device centred at 0, 0."""
    lines = ["crashbackups stop", "drc off", "cellname rename (UNNAMED) devices", "units microns"]
    for n, (key, model, options) in enumerate(requests):
        text = " ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}" for k, v in options.items())
        lines += [f"box {n * SPACING} 0 {n * SPACING} 0", f"magic::gencell sky130::{model} dev{n} {text}"]
    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / "devices.gds"
        lines += [f"gds write {gds}", "quit -noprompt"]
        script = Path(folder) / "devices.tcl"
        script.write_text("\n".join(lines) + "\n")
        run = subprocess.run(MAGIC + [str(script)], capture_output=True, text=True, cwd=folder)
        if run.returncode or not gds.exists():
            raise SystemExit(f"kit.py: Magic's generator failed\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        library = gdstk.read_gds(str(gds))
    top = next(cell for cell in library.cells if cell.name == "devices")
    found = {}
    for reference in top.references:
        n = round(reference.origin[0] / SPACING)
        found[requests[n][0]] = reference
    cells = {}
    for key, reference in found.items():
        cell = reference.cell
        (x0, y0), (x1, y1) = cell.bounding_box()
        cell.name = f"{key}_{cell.name}"
        cells[key] = cell
    return cells


# ---------------------------------------------------------------------------------------------
# Geometry of a generated device
# ---------------------------------------------------------------------------------------------
def boxes(cell, layer):
    """Rectangles of one layer as (x0, y0, x1, y1), sorted by x then y."""
    found = []
    for polygon in cell.get_polygons(depth=None, layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def strips(cell, layer=MET1):
    """The vertical source and drain strips of a device (tallest rectangles), left to right."""
    x0, _, x1, _ = boxes(cell, DIFF)[0]
    inside = [b for b in boxes(cell, layer) if x0 < (b[0] + b[2]) / 2 < x1]
    tallest = max(y1 - y0 for _, y0, _, y1 in inside)
    return [b for b in inside if b[3] - b[1] > 0.8 * tallest]
