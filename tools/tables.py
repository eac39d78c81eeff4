#!/usr/bin/env python3
"""`make tables`: ngspice writes the sizing tables for the kit's devices at tt, ss and ff.

Tables (CSV in build/tables/, one per device, corner and kind):

- gmid_DEVICE_CORNER_L.csv: a gm/ID table. Vgs swept 0..vdd at |Vds| = vdd/2, source and body at the
  rail, W = 1 um at the listed L: columns vgs, id_per_um (A/um), gm_id (1/V), gm_gds, cgg_per_um (F/um).
- switch_DEVICE_CORNER.csv: conductance per um of one 8 um finger at the sampling switch's length used
  as a switch, gate at the rail, Vds ~ 0, source swept 0.3..1.5 V with the body on its rail:
  columns vs, g_per_um (S/um). The sampling switch is sized from these. Narrow lvt fingers have a
  higher threshold (at 1 um the nfet_01v8_lvt conducts a third as much at 0.9 V, ss), and from
  about 6 um on the conductance per um no longer depends on the finger's width.
- driver_CORNER.csv: on-conductance per um of the DAC drivers' devices at L = 0.15, Vds ~ 0: the
  pfet_01v8 with source and n-well on vref (1.2 V) and gate at 0, the nfet_01v8 with source and body
  at 0 and gate at the logic's rail: columns g_p_per_um, g_n_per_um (S/um).
- inv_CORNER.csv: inverter delay table. The unit inverter (nfet 1/0.15, pfet 2/0.15) driving C
  fF, 100 ps input edge: columns c_ff, tphl_ps, tplh_ps. The clock buffer's chains are sized from it.

Corners are the specification's, read from the locked limits file (tt 1.8 V 27 C, ss 1.62 V at 0 and
105 C, ff 1.98 V at 0 and 105 C, each with its passive corner). Each deck runs through `signoff sim` on a
configuration written here (build/tables/tables.toml, generated), one ngspice thread and one run folder
a deck; two run at once.
"""

import concurrent.futures
import json
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/tables"
CONFIG = OUT / "tables.toml"
DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
LENGTHS = {"nfet_01v8": [0.15, 0.5, 1.0], "pfet_01v8": [0.15, 0.5, 1.0], "nfet_01v8_lvt": [0.15, 0.5], "pfet_01v8_lvt": [0.35, 0.5]}


def gmid_deck(device, length, vdd):
    p = device.startswith("p")
    sign = "-" if p else ""
    inner = f"@m.xm1.msky130_fd_pr__{device}"
    return f"""* gm/ID of {device}, L = {length}
xm1 d g s b sky130_fd_pr__{device} w=1 l={length} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vs s 0 {{{'vdd' if p else 0}}}
vb b 0 {{{'vdd' if p else 0}}}
vd d 0 {{vdd/2}}
vg g 0 0
.save v(g) v(s) {inner}[gm] {inner}[gds] {inner}[cgg] i(vd)
.control
dc vg 0 {vdd} 0.01
let vgs = {'(' + 'v(s) - v(g))' if p else 'v(g)'}
let id = abs(i(vd))
let gm = {inner}[gm]
let gmid = gm / (id + 1e-15)
let gmgds = gm / ({inner}[gds] + 1e-15)
let cgg = abs({inner}[cgg])
wrdata table.dat vgs id gmid gmgds cgg
.endc
"""


SWITCH_L = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.4}
SWITCH_FINGER = 8


def switch_deck(device):
    p = device.startswith("p")
    length = SWITCH_L[device]
    w = SWITCH_FINGER
    return f"""* switch conductance of {device}, L = {length}, one finger of {w} um
xm1 d g s b sky130_fd_pr__{device} w={w} l={length} nf=1 ad={w * 0.29:g} as={w * 0.29:g} pd={2 * w + 0.58:g} ps={2 * w + 0.58:g}
vg g 0 {{{'0' if p else 'vdd'}}}
vb b 0 {{{'vdd' if p else 0}}}
vs s 0 0.3
vd d s 1m
.control
dc vs 0.3 1.5 0.02
let g = abs(i(vd)) / 1m / {w}
wrdata table.dat v(s) g
.endc
"""


def driver_deck(vdd):
    return f"""* DAC driver devices' on-conductance
.param vrefp = 1.2
xp dp 0 vr vr sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vr vr 0 {{vrefp}}
vdp vr dp 1m
xn dn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vg g 0 {vdd}
vdn dn 0 1m
.control
op
let gp = abs(i(vdp)) / 1m
let gn = abs(i(vdn)) / 1m
echo g_p_per_um g_n_per_um > table.dat
echo $&gp $&gn >> table.dat
.endc
"""


def inverter_deck(vdd):
    loads = [2, 5, 10, 20, 50, 100, 200]
    lines = ["* unit inverter delay", "vdd vd 0 {vdd}", "vin in 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)"]
    for n, c in enumerate(loads):
        lines += [f"xp{n} o{n} in vd vd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"xn{n} o{n} in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"c{n} o{n} 0 {c}f"]
    lines += [".control", "tran 2p 12n"]
    for n, c in enumerate(loads):
        lines += [f"meas tran hl{n} trig v(in) val={vdd/2} rise=1 targ v(o{n}) val={vdd/2} fall=1",
                  f"meas tran lh{n} trig v(in) val={vdd/2} fall=1 targ v(o{n}) val={vdd/2} rise=1"]
    lines += ["echo c_ff tphl_ps tplh_ps > table.dat"]
    lines += [f"echo {c} $&hl{n} $&lh{n} >> table.dat" for n, c in enumerate(loads)]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def corners():
    limits = tomllib.loads((ROOT / "signoff/scarp_telem.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def toml_value(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return json.dumps(value)


def write_config(names):
    lines = ["# tables.toml: generated by tools/tables.py (make tables); the sizing decks at the specification's corners",
             'kind = "models"', 'kit = "sky130"', "[models]", 'no_liberty = "sizing tables of single devices"']
    for corner in corners().values():
        lines.append("[[corner]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
    lines += ["[library]", "cells = []"]
    for name in names:
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{(OUT / "decks" / f"{name}.spice").relative_to(ROOT)}"']
    CONFIG.write_text("\n".join(lines) + "\n")


def bench_name(name, corner):
    return f"{name}_{corner}".replace(".", "p")


def run(name, corner, header):
    folder = OUT / "runs" / bench_name(name, corner)
    shutil.rmtree(folder, ignore_errors=True)
    done = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench_name(name, corner), "--corner", corner, "-j", "1",
                           "--out", str(folder.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    found = list(folder.glob("spec/*/*/table.dat"))
    if done.returncode or len(found) != 1:
        raise SystemExit(f"tables: the run of {name} at {corner} failed; see {folder}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows = [line.split() for line in found[0].read_text().splitlines() if line.strip()]
    out = OUT / f"{name}_{corner}.csv"
    if name.startswith("driver"):
        body = [",".join(rows[1])]
    elif name.startswith("inv"):
        body = [f"{r[0]},{float(r[1]) * 1e12:.2f},{float(r[2]) * 1e12:.2f}" for r in rows[1:] if "nan" not in r]
        if len(body) != len(rows) - 1:
            raise SystemExit(f"tables: a delay measure failed for {name} at {corner}; see {folder}")
    else:
        # wrdata writes the sweep before each vector: keep the vectors (the first is the swept voltage)
        body = [",".join(r[1::2]) for r in rows]
    out.write_text(header + "\n" + "\n".join(body) + "\n")
    return out


def main():
    (OUT / "decks").mkdir(parents=True, exist_ok=True)
    jobs = []
    for corner, entry in corners().items():
        vdd = entry["vdd"]
        decks = {}
        for device in DEVICES:
            for length in LENGTHS[device]:
                decks[f"gmid_{device}_L{length}"] = (gmid_deck(device, length, vdd), "vgs,id_per_um,gm_id,gm_gds,cgg_per_um")
            decks[f"switch_{device}"] = (switch_deck(device), "vs,g_per_um")
        decks["inv"] = (inverter_deck(vdd), "c_ff,tphl_ps,tplh_ps")
        decks["driver"] = (driver_deck(vdd), "g_p_per_um,g_n_per_um")
        for name, (text, header) in decks.items():
            # the run's one figure, so that signoff has a line to read
            body = text.replace(".endc", f'echo "deck_vdd = {vdd}"\n.endc')
            (OUT / "decks" / f"{bench_name(name, corner)}.spice").write_text(body + ".end\n")
            jobs.append((name, corner, header))
    write_config([bench_name(name, corner) for name, corner, _ in jobs])
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        for out in pool.map(lambda job: run(*job), jobs):
            print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
