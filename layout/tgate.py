#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# tgate.py: layout of the sampling switch
# ----------------------------------------------------------------------------------------------
"""Draw the tgate cell: the kit's lvt nfet and pfet side by side, two fingers each, with the top
plate (b) on both devices' shared middle diffusion.

    python3 layout/tgate.py [--out build/layout/tgate.gds]
"""

import argparse
from pathlib import Path

import gdstk

import kit

# ---------------------------------------------------------------------------------------------
# Wiring, um
# ---------------------------------------------------------------------------------------------
WELL_GAP = 0.60            # nfet guard ring to the pfet's n-well
STRAP    = {"a": 0.60,     # met2 strap heights: a (input side) above the centre
            "b": 0.32}     # b, the top plate, below it: the least that encloses a via1 (0.15 + 2 x 0.085)
STRAP_Y  = 2.00            # strap centres at +-STRAP_Y
CUT      = 0.15            # via1
CONTACT  = 0.17            # mcon
PAD      = (0.29, 0.35)    # met1 round an mcon and a via1 stacked: their enclosures
PAD_AREA = 0.090           # met1's least area 0.083, with margin


def stack(cell, x, y):
    """li1 to met2 at one point: mcon, a met1 pad and via1."""
    cell.add(gdstk.rectangle((x - CONTACT / 2, y - CONTACT / 2), (x + CONTACT / 2, y + CONTACT / 2), *kit.MCON))
    cell.add(gdstk.rectangle((x - PAD[0] / 2, y - PAD[1] / 2), (x + PAD[0] / 2, y + PAD[1] / 2), *kit.MET1))
    cell.add(gdstk.rectangle((x - CUT / 2, y - CUT / 2), (x + CUT / 2, y + CUT / 2), *kit.VIA1))


def label(cell, text, layer, box):
    (x0, y0, x1, y1) = box
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=kit.LABEL[layer][0], texttype=kit.LABEL[layer][1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", default=str(kit.ROOT / "build/layout/tgate.gds"))
    args = parser.parse_args()

    # ---- devices: the schematic's sizes, two fingers each ---------------------------------
    # Guard rings tie the nfet's substrate to vss and the pfet's n-well to vdd; their met1 bars
    # carry the supply pins. Sources and drains stay on li1 alone: full-height met1 strips beside
    # each other coupled the input to the held top plate by 5 fF.
    sizes = kit.netlist(kit.ROOT / "spice/tgate.spice", "tgate")
    requests = []
    for key, name in (("mn", "xmn"), ("mp", "xmp")):
        device = sizes[name]
        requests.append((key, device["model"],
                         dict(w=device["w"] / device["nf"], l=device["l"], nf=device["nf"], viagb=100, viagt=100,
                              viasrc=0, viadrn=0)))
    cells = kit.generate(requests)
    nfet, pfet = cells["mn"], cells["mp"]

    # ---- placement: nfet left, pfet right, centres on y = 0 --------------------------------
    top = gdstk.Cell("tgate")
    (nx0, _), (nx1, _) = nfet.bounding_box()
    (px0, _), (px1, _) = pfet.bounding_box()
    pfet_x = nx1 + WELL_GAP - px0
    top.add(gdstk.Reference(nfet, (0, 0)), gdstk.Reference(pfet, (pfet_x, 0)))

    def shifted(boxes, dx):
        return [(x0 + dx, y0, x1 + dx, y1) for x0, y0, x1, y1 in boxes]

    n_strips = kit.strips(nfet, kit.LI)
    p_strips = shifted(kit.strips(pfet, kit.LI), pfet_x)
    assert len(n_strips) == 3 and len(p_strips) == 3, (n_strips, p_strips)

    # ---- gates: both fingers of each device joined at the top ------------------------------
    # The nfet's short gates take their poly contacts alternately top and bottom; a poly bar
    # joins the left gate to the right gate's top contact. The pfet's top contacts share a met1 bar.
    n_poly = kit.boxes(nfet, kit.POLY)
    gates = [b for b in n_poly if b[3] - b[1] > 1.0]
    heads = [b for b in n_poly if b[3] - b[1] <= 1.0]
    top_head = max(heads, key=lambda b: b[3])
    top.add(gdstk.rectangle((gates[0][0], top_head[1]), top_head[2:], *kit.POLY))

    # The generator's gate pads are under met1's least area: each grows away from the channel.
    def grown(pad):
        x0, y0, x1, y1 = pad
        more = max(0.0, PAD_AREA / (x1 - x0) - (y1 - y0))
        return (x0, y0, x1, y1 + more) if y0 > 0 else (x0, y0 - more, x1, y1)

    n_pads = [grown(b) for b in kit.boxes(nfet, kit.MET1) if b[2] - b[0] < 0.5 and b[3] - b[1] < 0.5]
    p_pads = [grown(b) for b in shifted(kit.boxes(pfet, kit.MET1), pfet_x) if b[2] - b[0] < 0.5 and b[3] - b[1] < 0.5]
    for pad in n_pads + p_pads:
        top.add(gdstk.rectangle(pad[:2], pad[2:], *kit.MET1))
    en_pad = max(n_pads, key=lambda b: b[3])
    p_top = [b for b in p_pads if b[1] > 0]
    en_b_bar = (min(b[0] for b in p_top), min(b[1] for b in p_top), max(b[2] for b in p_top), max(b[3] for b in p_top))
    top.add(gdstk.rectangle(en_b_bar[:2], en_b_bar[2:], *kit.MET1))

    # ---- a and b: met2 straps across both devices -------------------------------------------
    # a (input side) on the outer diffusions above the centre, b (top plate) on the two middle
    # diffusions below it, so the top plate's own strap is the shorter one.
    left = n_strips[0][0] - 0.3
    right = p_strips[-1][2] + 0.3
    straps = {}
    for net, y, chosen in (("a", STRAP_Y, [n_strips[0], n_strips[2], p_strips[0], p_strips[2]]),
                           ("b", -STRAP_Y, [n_strips[1], p_strips[1]])):
        x0 = left if net == "a" else n_strips[1][0] - 0.3
        x1 = right if net == "a" else p_strips[1][2] + 0.3
        straps[net] = (x0, y - STRAP[net] / 2, x1, y + STRAP[net] / 2)
        top.add(gdstk.rectangle(straps[net][:2], straps[net][2:], *kit.MET2))
        for strip in chosen:
            stack(top, (strip[0] + strip[2]) / 2, y)

    # ---- pins, in the top cell on their metal -----------------------------------------------
    n_rails = [b for b in kit.boxes(nfet, kit.MET1) if b[2] - b[0] > 1.5]
    p_rails = shifted([b for b in kit.boxes(pfet, kit.MET1) if b[2] - b[0] > 1.5], pfet_x)
    label(top, "a", kit.MET2, straps["a"])
    label(top, "b", kit.MET2, straps["b"])
    label(top, "en", kit.MET1, en_pad)
    label(top, "en_b", kit.MET1, en_b_bar)
    label(top, "vss", kit.MET1, min(n_rails, key=lambda b: b[1]))
    label(top, "vdd", kit.MET1, min(p_rails, key=lambda b: b[1]))

    library = gdstk.Library("tgate", unit=1e-6, precision=5e-9)
    library.add(top, nfet, pfet)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"tgate: {args.out}, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
