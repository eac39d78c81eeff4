#!/usr/bin/env python3
"""Run one plain bench deck by hand at one corner of the specification, while designing.

    python3 tools/rundeck.py benches/tgate.spice --corner ss_cold [--seed 7] [--dir build/run/tgate] [-p name=value]

The deck is written as `signoff run` takes it: a title line, no model library of its own, the
leaf cells left to the runner, `{vdd}`, `{vddd}` and `{vref}` for the supplies. This script puts
in front of it what signoff would: the kit's combined models for the corner (with the corner's
passive models swapped in), the temperature, the corner's parameters, the generated size
include and every leaf cell in spice/. It is a designer's convenience, not the sign-off: the
figures that count are the ones `signoff run signoff/scarp_telem.toml` prints.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
# Leaf cells, as listed in the sign-off configuration; sar_core is a level above and decks include it.
LEAVES = ["tgate", "cdac", "dac_driver", "strongarm", "sr_latch", "clock_buffer", "decap"]


def corners():
    limits = tomllib.loads((ROOT / "signoff/scarp_telem.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def section(path, name):
    """The cards of one section of the kit's library, its own .lib calls written out."""
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [w.strip("\"'") for w in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def inline(text, folder, seen=()):
    """The text with each project .include written out in place (relative to its file's folder)."""
    def one(match):
        path = (folder / match[2]).resolve()
        if str(path).startswith(str(PDK_ROOT)) or path in seen:
            return match[0]
        if not path.exists():
            raise SystemExit(f"rundeck: .include {match[2]}: no such file")
        inner = path.read_text().replace("$ROOT", str(ROOT))
        return f"* --- {path.relative_to(ROOT)}\n" + inline(inner, path.parent, (*seen, path))
    return re.sub(r'(?im)^(\.include\s+)["\']?([^"\'\s]+)["\']?[ \t]*$', one, text)


def header(corner, seed):
    process = corner["process"] + ("_mm" if seed else "")
    text = "\n".join(section(COMBINED, process))
    if corner.get("res", "typ") != "typ":
        text = text.replace("res_nom", f"res_{corner['res']}").replace("cap_nom", f"cap_{corner['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{corner['res']}__cap_{corner['cap']}")
    lines = [text, f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {k}={v}" for k, v in corner.get("params", {}).items()]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="another temperature than the corner's (C)")
    parser.add_argument("--vdd", type=float, help="another supply than the corner's: both rails (vdda and vddd)")
    parser.add_argument("--seed", type=int, default=0, help="a mismatch sample (0: none)")
    parser.add_argument("--dir", help="run folder (default build/run/DECK-CORNER)")
    parser.add_argument("--post", help="a post command, run as signoff runs it (SIGNOFF_DIR set)")
    parser.add_argument("-p", action="append", default=[], help="NAME=VALUE, a .param after the corner's")
    args = parser.parse_args()
    corner = dict(corners()[args.corner])
    if args.temp is not None:
        corner["temp"] = args.temp
    if args.vdd is not None:
        corner["vdd"] = args.vdd
        corner["params"] = dict(corner.get("params", {})) | {"vddd": args.vdd}
    deck = Path(args.deck).resolve()
    folder = Path(args.dir or ROOT / "build/run" / (f"{deck.stem}-{args.corner}" + (f"-s{args.seed}" if args.seed else "")))
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    # signoff reads project files in itself, with $ROOT replaced: so does this.
    body = inline(body, deck.parent)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    cells = [ROOT / "spice/sizes.spice"] * (ROOT / "spice/sizes.spice").exists()
    cells += [ROOT / f"spice/{name}.spice" for name in LEAVES if (ROOT / f"spice/{name}.spice").exists()]
    # Kit standard cells (the aggressor, the synthesised logic), as signoff supplies them; unused
    # subcircuits cost ngspice nothing but parsing.
    cells.append(PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    extra = [f".param {p}" for p in args.p]
    full = "\n".join([title, header(corner, args.seed), *(f'.include "{c}"' for c in cells), body, *extra, ".end", ""])
    run = folder / "run.sp"
    run.write_text(full)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    env = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    out = (folder / "run.log").read_text(errors="replace")
    for line in out.split("\n"):
        if re.match(r"\s*\w+\s*=\s*\S", line) or re.search(r"(?i)error|warning", line):
            print(line)
    if args.post and done.returncode == 0:
        told = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": args.corner, "SIGNOFF_SEED": str(args.seed or ""),
                "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_PROCESS": corner["process"]}
        told |= {f"SIGNOFF_{k.upper()}": str(v) for k, v in corner.get("params", {}).items()}
        post = subprocess.run(["bash", "-e", "-c", args.post], cwd=ROOT, env=env | told, capture_output=True, text=True)
        print(post.stdout + post.stderr, end="")
        done = post if post.returncode else done
    print(f"# run folder: {folder} (exit {done.returncode})")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
