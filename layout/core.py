#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# core.py  bowref_core layout: pnp array and mirror array
#-------------------------------------------------------------------------------

import os
import re
import sys

from magic_batch import fresh, magic, read_mag, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "core")
CELL = "bowref_core"
PORTS = "VDD VSS G GC TOPA TOPB XB VBE VREF QCE IBN ISU EN_B".split()

#---- pnp array: which unit sits where (top row first, D a dummy) --------------

PNP_GRID = """
    D   D   D   D   D   D   D   D   D   D   D   D   D   D   D
    D   B1  B1  B1  B1  B1  B1  D   B2  B2  B2  B2  B2  B2  D
    D   B1  A1  B1  B1  A1  B1  D   B2  A2  B2  B2  A2  B2  D
    D   B1  B1  B1  B1  B1  B1  D   B2  B2  B2  B2  B2  B2  D
    D   D   D   D   D   QC  QC  D   QC  QC  D   D   D   D   D
    D   B3  B3  B3  B3  B3  B3  D   B4  B4  B4  B4  B4  B4  D
    D   B3  A3  B3  B3  A3  B3  D   B4  A4  B4  B4  A4  B4  D
    D   B3  B3  B3  B3  B3  B3  D   B4  B4  B4  B4  B4  B4  D
    D   D   D   D   D   D   D   D   D   D   D   D   D   D   D
"""

#---- pnp units: emitter and base ----------------------------------------------

PNP_NETS = {
    "A1": ("VBE",  "VSS"),
    "A2": ("a2",   "VBE"),
    "A3": ("a3",   "a2"),
    "A4": ("TOPA", "a3"),
    "B1": ("b1",   "VSS"),
    "B2": ("b2",   "b1"),
    "B3": ("b3",   "b2"),
    "B4": ("TOPB", "b3"),
    "QC": ("QCE",  "VSS"),
    "D":  ("VSS",  "VSS"),
}

#---- devices, nets of stripes left to right and of gates ----------------------


def mos(kind, w, l, stripes, gates):
    stripes, gates = stripes.split(), gates.split()
    if len(gates) == 1:
        gates = gates * (len(stripes) - 1)
    return {"kind": kind, "w": w, "l": l, "stripes": stripes, "gates": gates,
            "body": "VDD" if kind == "pfet" else "VSS"}


def mains(w, l, drains):
    # two fingers a drain stripe; the end stripes are dummies, drain and gates at VDD
    drains = ["VDD"] + drains.split() + ["VDD"]
    stripes = "".join(f"VDD {d} " for d in drains) + "VDD"
    gates = " ".join(("VDD " if d == "VDD" else "G ") * 2 for d in drains)
    return mos("pfet", w, l, stripes, gates)


def cascodes(w, l, drain, sources, stripes_each):
    stripes = drain + "".join(f" {s} {drain}" * stripes_each for s in sources.split())
    return mos("pfet", w, l, stripes, "GC")


#---- mirror array, right of the channel (bottom row first) --------------------

MIRROR_ROWS = [
    [mains(10, 8, "mA1_1 mA1_2 mA1_3 mB1_1 mB1_1 mA1_3 mA1_2 mA1_1"),
     cascodes(10, 4, "VBE", "mA1_1 mA1_2 mA1_3", 2), cascodes(10, 4, "b1", "mB1_1", 2)],
    [mains(10, 8, "mA2_1 mA2_2 mA2_3 mB2_1 mB2_1 mA2_3 mA2_2 mA2_1"),
     cascodes(10, 4, "a2", "mA2_1 mA2_2 mA2_3", 2), cascodes(10, 4, "b2", "mB2_1", 2)],
    [mains(10, 8, "mA3_1 mA3_2 mA3_3 mB3_1 mB3_1 mA3_3 mA3_2 mA3_1"),
     cascodes(10, 4, "a3", "mA3_1 mA3_2 mA3_3", 2), cascodes(10, 4, "b3", "mB3_1", 2)],
    [mains(10, 8, "mA4_1 mA4_2 mA4_3 mIBN_1 VDD mA4_3 mA4_2 mA4_1"),
     cascodes(10, 4, "TOPA", "mA4_1 mA4_2 mA4_3", 2), cascodes(10, 4, "IBN", "mIBN_1", 1)],
    # B4 and MOUT: half of each device in either row, the rows point-symmetric
    [mains(20, 16, "mOUT_1 mOUT_2 mB4_1 mOUT_3"),
     cascodes(20, 4, "VREF", "mOUT_1 mOUT_2 mOUT_3", 1)],
    [mains(20, 16, "mOUT_3 mB4_1 mOUT_2 mOUT_1"),
     cascodes(20, 4, "XB", "mB4_1", 1)],
]

#---- cascode bias, start-up copy and enable, above the pnp array --------------

BIAS_ROWS = [
    [mos("nfet", 2.5,  8,   "VSS ngb",     "ngb"),
     mos("nfet", 2.5,  8,   "VSS GC",      "ngb"),
     mos("nfet", 1,    1,   "VSS ENI",     "EN_B"),
     mos("nfet", 2,    1,   "VSS VREF",    "EN_B")],
    [mos("pfet", 5,    8,   "VDD ngb",     "G"),
     mos("pfet", 1,    16,  "VDD GC",      "GC"),
     mos("pfet", 1.25, 8,   "VDD mSU",     "G"),
     mos("pfet", 1.25, 4,   "mSU ISU",     "GC"),
     mos("pfet", 1,    1,   "VDD ENI",     "EN_B"),
     mos("pfet", 2,    0.5, "VDD G",       "ENI"),
     mos("pfet", 2,    0.5, "VDD GC",      "ENI")],
]

#---- drawing rules (um) -------------------------------------------------------

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_PITCH = 6.44                     # the kit's array step: collector rings shared
PNP_PAD = (1.825, 4.875)             # emitter metal1, both axes
TRACK_W, TRACK_PITCH = 0.28, 0.44
SPINE_W, SPINE_PITCH = 0.40, 0.90
VIA1, VIA2 = 0.26, 0.28
GAP = {"pfet": 3.0, "nfet": 1.2}     # guard ring to guard ring; HV n-wells need 2 um
BAND_GAP = 0.8
ROW_GAP = 2.5


def cell_name(d):
    size = f"w{d['w']}_l{d['l']}".replace(".", "p")
    return f"{CELL}_{d['kind'][0]}_{size}_nf{len(d['stripes']) - 1}"


#---- devices from the kit's generator, their metal1 read back as pins ---------

def generate(devices):
    tcl = ["snap internal", "load scratch -silent"]
    for name, d in sorted(devices.items()):
        tcl += ["box 0 0 0 0",
                f"magic::gencell sky130::sky130_fd_pr__{d['kind']}_g5v0d10v5 inst_{name} "
                f"w {d['w']} l {d['l']} nf {len(d['stripes']) - 1} guard 1 topc 1 botc 0 "
                "viagl 100 viagr 100 viagt 0 viagb 0 full_metal 1",
                f"select cell inst_{name}",
                f"cellname rename [instance list celldef inst_{name}] {name}"]
    tcl.append("writeall force " + " ".join(sorted(devices)))
    magic("\n".join(tcl), "devices.tcl", OUT)
    return {name: read_pins(name, d) for name, d in devices.items()}


def read_pins(name, d):
    layers, box = read_mag(OUT, name)
    shapes = layers.get("metal1", [])
    tall = sorted((s for s in shapes if s[3] - s[1] > s[2] - s[0]), key=lambda s: s[0])
    wide = sorted((s for s in shapes if s[3] - s[1] <= s[2] - s[0]), key=lambda s: s[0])
    nf = len(d["stripes"]) - 1
    if box is None or len(tall) != nf + 3 or len(wide) != nf:
        sys.exit(f"core.py: {name}: {len(tall)} stripes and {len(wide)} gate bars, expected {nf + 3} and {nf}")
    return {"box": box, "ring": [tall[0], tall[-1]], "stripes": tall[1:-1], "gates": wide}


#---- placement ----------------------------------------------------------------
# Frame L (pnp array, bias rows) lies left of x = 0, frame R (mirror rows) right of
# the spine channel. Every pin reaches an m2 track of its row's band; each track
# runs to its net's m3 spine on its own side of the channel.

class Layout:
    def __init__(self, pins_of):
        self.pins_of = pins_of
        self.items = []          # (frame, kind, args)
        self.bands = []          # (frame, pins, y of the first track, step)

    def rect(self, frame, layer, x0, y0, x1, y1):
        self.items.append((frame, "rect", (layer, x0, y0, x1, y1)))

    def place(self, frame, cell, x, y):
        self.items.append((frame, "cell", (cell, x, y)))

    def row(self, frame, devs, x, y):
        lower, upper, height = [], [], 0
        for d in devs:
            pins = self.pins_of[cell_name(d)]
            bx0, by0, bx1, by1 = pins["box"]
            dx, dy = x - bx0, y - by0
            self.place(frame, cell_name(d), x, y)
            nets = d["stripes"] + [d["body"]] * 2
            for net, s in zip(nets, pins["stripes"] + pins["ring"]):
                lower.append((net, (s[0] + s[2]) / 2 + dx, s[1] + dy, s[3] + dy))
            for net, g in zip(d["gates"], pins["gates"]):
                upper.append((net, (g[0] + g[2]) / 2 + dx, g[1] + dy, g[3] + dy))
            x += bx1 - bx0 + GAP[d["kind"]]
            height = max(height, by1 - by0)
        return lower, upper, y + height


def row_width(pins_of, devs):
    boxes = [pins_of[cell_name(d)]["box"] for d in devs]
    return sum(b[2] - b[0] for b in boxes) + sum(GAP[d["kind"]] for d in devs[1:])


def stack_rows(lay, frame, rows, x_of, y):
    # stripes and ring sides reach down into a band under the row, gate bars up into one above
    for devs in rows:
        n_lower = len({n for d in devs for n in d["stripes"] + [d["body"]]})
        n_upper = len({n for d in devs for n in d["gates"]})
        y_dev = y + (n_lower - 1) * TRACK_PITCH + BAND_GAP + 0.5
        lower, upper, top = lay.row(frame, devs, x_of(devs), y_dev)
        lay.bands.append((frame, lower, y_dev - BAND_GAP, -TRACK_PITCH))
        lay.bands.append((frame, upper, top + BAND_GAP, TRACK_PITCH))
        y = top + BAND_GAP + (n_upper - 1) * TRACK_PITCH + ROW_GAP


def pnp_array(lay):
    grid = [line.split() for line in PNP_GRID.strip().splitlines()][::-1]
    ncol, nrow = len(grid[0]), len(grid)
    x0 = -2.0 - ((ncol - 1) * PNP_PITCH + 6.70)
    xe = x0 + (ncol - 1) * PNP_PITCH
    for r, line in enumerate(grid):
        pins = []
        for c, unit in enumerate(line):
            ux, uy = x0 + c * PNP_PITCH, r * PNP_PITCH
            lay.place("L", PNP_CELL, ux, uy)
            emitter, base = PNP_NETS[unit]
            # a base or emitter at VSS is tied to the unit's own collector ring
            if base == "VSS":
                lay.rect("L", "locali", ux + 0.35, uy + 3.0, ux + 1.10, uy + 3.7)
            else:
                lay.rect("L", "metal1", ux + 0.975, uy + 1.0, ux + 1.275, uy + 5.7)
                lay.rect("L", "mcon", ux + 1.04, uy + 1.3, ux + 1.21, uy + 5.4)
                pins.append((base, ux + 1.125, uy + 1.0, uy + 5.7))
            if emitter == "VSS":
                lay.rect("L", "metal1", ux + 4.80, uy + 3.10, ux + 6.62, uy + 3.60)
                lay.rect("L", "mcon", ux + 6.20, uy + 3.20, ux + 6.37, uy + 3.50)
            else:
                pins.append((emitter, ux + 3.35, uy + PNP_PAD[0], uy + PNP_PAD[1]))
        lay.rect("L", "mcon", xe + 6.245, r * PNP_PITCH + 0.7, xe + 6.415, r * PNP_PITCH + 5.9)
        if r == nrow // 2:
            pins.append(("VSS", xe + 6.33, 0.2, nrow * PNP_PITCH))
        n = len({p[0] for p in pins})
        lay.bands.append(("L", pins, r * PNP_PITCH + 3.35 - (n - 1) / 2 * TRACK_PITCH, TRACK_PITCH))
    # VSS strip on the right column's collector rings, routed from the middle row
    lay.rect("L", "metal1", xe + 6.13, 0.2, xe + 6.53, nrow * PNP_PITCH)
    return (nrow - 1) * PNP_PITCH + 6.70


#---- routing ------------------------------------------------------------------

def route(lay):
    tracks, vias = {}, []
    for frame, pins, y0, step in lay.bands:
        order = []
        for net, *_ in sorted(pins, key=lambda p: p[1]):
            if net not in order:
                order.append(net)
        ys = {net: y0 + k * step for k, net in enumerate(order)}
        for net, x, ylo, yhi in pins:
            y = ys[net]
            if y - 0.25 < ylo or y + 0.25 > yhi:
                lay.rect(frame, "metal1", x - 0.115, min(y - 0.25, ylo), x + 0.115, max(y + 0.25, yhi))
            # stripes are 0.23 um, narrower than via1 with its end enclosure
            lay.rect(frame, "metal1", x - VIA1 / 2, y - VIA1 / 2 - 0.06, x + VIA1 / 2, y + VIA1 / 2 + 0.06)
            vias.append((frame, x, y))
        for net in order:
            xs = [p[1] for p in pins if p[0] == net]
            tracks.setdefault(net, []).append((frame, ys[net], min(xs), max(xs)))
    missing = [p for p in PORTS if p not in tracks]
    if missing:
        sys.exit(f"core.py: ports with no pin: {missing}")

    # spines: left ones for frame L, then right ones for frame R
    spine = {"L": {}, "R": {}}
    x = 1.0
    for frame in "LR":
        for net in sorted(tracks, key=lambda n: (n not in PORTS, PORTS.index(n) if n in PORTS else 0, n)):
            if any(t[0] == frame for t in tracks[net]) and (len(tracks[net]) > 1 or net in PORTS):
                spine[frame][net] = x
                x += SPINE_PITCH
        x += 1.2
    shift = {"L": 0.0, "R": x + 1.0}

    tcl = ["snap internal", "addpath .", f"load {CELL} -silent"]

    def rect(layer, x0, y0, x1, y1):
        tcl.append(f"box values {snap(x0):.3f}um {snap(y0):.3f}um {snap(x1):.3f}um {snap(y1):.3f}um")
        tcl.append(f"paint {layer}")

    def square(layer, x, y, size):
        rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    for frame, kind, args in lay.items:
        dx = shift[frame]
        if kind == "cell":
            # getcell puts a generated cell's FIXED_BBOX corner at the box
            cell, x0, y0 = args
            tcl.append(f"box values {snap(x0 + dx):.3f}um {snap(y0):.3f}um {snap(x0 + dx):.3f}um {snap(y0):.3f}um")
            tcl.append(f"getcell {cell}")
        else:
            layer, x0, y0, x1, y1 = args
            rect(layer, x0 + dx, y0, x1 + dx, y1)
    for frame, x0, y0 in vias:
        square("via1", x0 + shift[frame], y0, VIA1)

    ys_all = [t[1] for ts in tracks.values() for t in ts]
    y_top = max(ys_all) + 3.0
    y_link = min(ys_all) - 2.0
    spine_y = {}
    for net, ts in tracks.items():
        for frame, y, x0, x1 in ts:
            x0, x1 = x0 + shift[frame], x1 + shift[frame]
            if net in spine[frame]:
                sx = spine[frame][net]
                x0, x1 = min(x0, sx), max(x1, sx)
                square("via2", sx, y, VIA2)
                spine_y.setdefault((frame, net), []).append(y)
            rect("metal2", x0 - 0.25, y - TRACK_W / 2, x1 + 0.25, y + TRACK_W / 2)

    # links under everything join a net's left and right spines
    for net in spine["L"]:
        if net in spine["R"]:
            xl, xr = spine["L"][net], spine["R"][net]
            rect("metal2", xl - 0.25, y_link - TRACK_W / 2, xr + 0.25, y_link + TRACK_W / 2)
            for frame, sx in (("L", xl), ("R", xr)):
                square("via2", sx, y_link, VIA2)
                spine_y[(frame, net)].append(y_link)
            y_link -= TRACK_PITCH
    for (frame, net), ys in spine_y.items():
        sx = spine[frame][net]
        rect("metal3", sx - SPINE_W / 2, min(ys) - 0.25, sx + SPINE_W / 2,
             y_top if net in PORTS else max(ys) + 0.25)

    #---- labels: ports at the top of their spines, every other net on a spine or track 
    for net in PORTS:
        sx = spine["R"].get(net, spine["L"].get(net))
        tcl.append(f"box values {snap(sx - SPINE_W / 2):.3f}um {snap(y_top - 1.0):.3f}um "
                   f"{snap(sx + SPINE_W / 2):.3f}um {snap(y_top):.3f}um")
        tcl += [f"label {net} c metal3", "port make"]
    for net, ts in sorted(tracks.items()):
        if net in PORTS:
            continue
        frame = next((f for f in "RL" if net in spine[f]), None)
        if frame:
            sx, y = spine[frame][net], min(spine_y[(frame, net)])
            box, layer = (sx - SPINE_W / 2, y, sx + SPINE_W / 2, y + 0.2), "metal3"
        else:
            f, y, x0, _ = ts[0]
            box, layer = (x0 + shift[f], y - TRACK_W / 2, x0 + shift[f] + 0.2, y + TRACK_W / 2), "metal2"
        tcl.append("box values " + " ".join(f"{snap(v):.3f}um" for v in box))
        tcl.append(f"label {net} c {layer}")

    tcl += ["select top cell", "save", f"gds write ../{CELL}.gds"]
    return "\n".join(tcl)


def main():
    fresh(OUT)
    devices = {cell_name(d): d for row in MIRROR_ROWS + BIAS_ROWS for d in row}
    lay = Layout(generate(devices))
    top = pnp_array(lay)
    stack_rows(lay, "L", BIAS_ROWS, lambda devs: -2.0 - row_width(lay.pins_of, devs), top + ROW_GAP + 1.0)
    stack_rows(lay, "R", MIRROR_ROWS, lambda devs: 0.0, 0.0)
    magic(route(lay), "top.tcl", OUT)
    gds = os.path.join(os.path.dirname(OUT), CELL + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"core.py: magic wrote no {gds}")
    print(f"core.py: wrote {os.path.relpath(gds, ROOT)}")


if __name__ == "__main__":
    main()
