# ---------------------------------------------------------------------------------------------
# test_layout_sizes.py: the layout scripts' device sizes against the netlists
# ---------------------------------------------------------------------------------------------
"""Both netlist readers of the layout scripts (layout/kit.py and layout/netlist.tcl) give every
device of the drawn blocks the W, L and finger count that the schematic and spice/sizes.spice give."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402

BLOCKS = ["tgate", "strongarm", "sr_latch", "clock_buffer", "dac_driver"]


def expected(cell):
    """(name, w, l, nf) of every device, by plain reading of the netlist's lines and the include."""
    params = kit.parameters()
    text = (ROOT / "spice" / f"{cell}.spice").read_text().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        if not re.match(r"(?i)^x\w+\s.*sky130_fd_pr__", line):
            continue
        name = line.split()[0].lower()
        values = dict(re.findall(r"\b(w|l|nf)=(\{[^}]*\}|[\d.eE+-]+)", line.split("$")[0]))
        numbers = {k: eval(v.strip("{}"), {}, params) for k, v in values.items()}
        found[name] = (numbers["w"], numbers["l"], int(numbers.get("nf", 1)))
    return found


def same(wanted, read):
    assert sorted(read) == sorted(wanted)
    for name, sizes in wanted.items():
        assert tuple(read[name]) == pytest.approx(tuple(sizes)), name


@pytest.mark.parametrize("cell", BLOCKS)
def test_python_reader(cell):
    devices = kit.netlist(ROOT / "spice" / f"{cell}.spice", cell)
    same(expected(cell), {name: (d["w"], d["l"], d["nf"]) for name, d in devices.items()})


@pytest.mark.parametrize("cell", BLOCKS)
def test_tcl_reader(cell, tmp_path):
    if not shutil.which("tclsh"):
        pytest.fail("tclsh is not installed")
    script = tmp_path / "read.tcl"
    script.write_text(f"source {ROOT}/layout/netlist.tcl\n"
                      f"dict for {{name device}} [netlist::devices {ROOT}/spice/{cell}.spice {cell} {ROOT}/spice/sizes.spice] {{\n"
                      "    puts \"$name [dict get $device w] [dict get $device l] [dict get $device nf]\"\n}\n")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, check=True)
    read = {line.split()[0]: tuple(float(v) for v in line.split()[1:]) for line in run.stdout.splitlines()}
    same(expected(cell), read)


def test_driver_well_diodes_follow_the_drawing():
    """sar_core's well diodes carry the drawn driver's deep n-well and isolated p-well."""
    import gdstk
    gds = ROOT / "build" / "layout" / "dac_driver.gds"
    if not gds.exists():
        pytest.fail("build/layout/dac_driver.gds is missing: run make layout")
    top = next(cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "dac_driver")
    deep = gdstk.boolean(top.get_polygons(depth=None, layer=64, datatype=18), [], "or")
    nwell = gdstk.boolean(top.get_polygons(depth=None, layer=64, datatype=20), [], "or")
    pwell = gdstk.boolean(deep, nwell, "not")
    drawn = {"pw2dn": pwell, "ps2dn": deep}
    text = (ROOT / "spice" / "sar_core.spice").read_text()
    for kind, shapes in drawn.items():
        lines = re.findall(rf"diode_{kind} area=([\d.]+) perim=([\d.]+)", text)
        assert len(lines) == 2, kind
        for area, perim in lines:
            assert float(area) == pytest.approx(sum(p.area() for p in shapes), rel=0.01), kind
            assert float(perim) == pytest.approx(sum(p.perimeter() for p in shapes), rel=0.01), kind
