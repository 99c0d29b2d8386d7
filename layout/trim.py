#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim.py  bowref_trim layout: resistor array and tap tree
#-------------------------------------------------------------------------------

import os
import re
import sys

from magic_batch import fresh, magic, read_mag, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "trim")
CELL = "bowref_trim"
NETLIST = os.path.join(ROOT, "spice", "bowref_trim.spice")
PORTS = "XB TOPB T VREF QCE T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 VDD VSS".split()

#---- resistors: lengths and nets from the generated netlist -------------------


def netlist_resistors():
    res = {}
    with open(NETLIST) as fh:
        for line in fh:
            m = re.match(r"X(\S+) (\S+) (\S+) VSS sky130_fd_pr__res_xhigh_po_5p73 l=(\S+)", line)
            if m:
                res[m.group(1)] = (m.group(2), m.group(3), float(m.group(4)))
    if not res:
        sys.exit(f"trim.py: no 5.73 um res_xhigh_po in {NETLIST}")
    return res


def res(name, table):
    top, bottom, l = table[name]
    return {"kind": "res", "l": l, "top": top, "bottom": bottom}


def dummy(l):
    return {"kind": "res", "l": l, "top": "VSS", "bottom": "VSS"}


#---- tap tree: stripes left to right, gates of the two fingers ----------------


def pair(stripes, gates):
    return {"kind": "pfet", "w": 16, "l": 0.5, "stripes": stripes.split(), "gates": gates.split(),
            "body": "XB"}


# leaves beside the ladder's rows, bit 0 (codes 2m and 2m+1 share a drain)
LEAVES = [
    pair("XB n1_0 tap1", "T0 TB0"),      pair("tap2 n1_1 tap3", "T0 TB0"),
    pair("tap4 n1_2 tap5", "T0 TB0"),    pair("tap6 n1_3 tap7", "T0 TB0"),
    pair("tap8 n1_4 tap9", "T0 TB0"),    pair("tap10 n1_5 tap11", "T0 TB0"),
    pair("tap12 n1_6 tap13", "T0 TB0"),  pair("tap14 n1_7 tap15", "T0 TB0"),
    pair("tap16 n1_8 tap17", "T0 TB0"),  pair("tap18 n1_9 tap19", "T0 TB0"),
    pair("tap20 n1_10 tap21", "T0 TB0"), pair("tap22 n1_11 tap23", "T0 TB0"),
    pair("tap24 n1_12 tap25", "T0 TB0"), pair("tap26 n1_13 tap27", "T0 TB0"),
    pair("tap28 n1_14 tap29", "T0 TB0"), pair("tap30 n1_15 tap31", "T0 TB0"),
]

# bits 1 to 4
BRANCHES = (
    [pair(f"n1_{2 * m} n2_{m} n1_{2 * m + 1}", "T1 TB1") for m in range(8)]
    + [pair(f"n2_{2 * m} n3_{m} n2_{2 * m + 1}", "T2 TB2") for m in range(4)]
    + [pair(f"n3_{2 * m} n4_{m} n3_{2 * m + 1}", "T3 TB3") for m in range(2)]
    + [pair("n4_0 T n4_1", "T4 TB4")]
)


def rows_of(t):
    # one resistor width throughout; RLO's and R2's units interleaved about the middle,
    # a dummy at either end of each resistor group; the leaves beside their taps
    ladder_a = [res(f"RS{n}", t) for n in range(16)]
    ladder_b = [res(f"RS{n}", t) for n in range(16, 31)]
    lo = [res(f"RLO{i}", t) for i in range(4)]
    r2 = [res(f"R2_{i}", t) for i in range(7)]
    mixed = [lo[0], r2[0], r2[1], lo[1], r2[2], r2[3], r2[4], lo[2], r2[5], r2[6], lo[3]]
    return [
        [dummy(lo[0]["l"])] + mixed + [dummy(lo[0]["l"])],
        [dummy(ladder_b[0]["l"])] + ladder_b + [dummy(ladder_b[-1]["l"])] + LEAVES[8:],
        [dummy(ladder_a[0]["l"])] + ladder_a + [dummy(ladder_a[-1]["l"])] + LEAVES[:8],
        BRANCHES,
    ]


#---- drawing rules (um) -------------------------------------------------------

TRACK_W, TRACK_PITCH = 0.28, 0.44
SPINE_W, SPINE_PITCH = 0.40, 0.90
VIA1, VIA2 = 0.26, 0.28
GAP = {"pfet": 3.0, "res": 1.2}      # guard ring to guard ring; HV n-wells need 2 um


def gap(d, nxt):
    return GAP["pfet"] if "pfet" in (d["kind"], nxt["kind"]) else GAP["res"]
BAND_GAP = 0.8
ROW_GAP = 2.5


def cell_name(d):
    if d["kind"] == "res":
        return f"{CELL}_r_l{d['l']:.3f}".replace(".", "p")
    size = f"w{d['w']}_l{d['l']}".replace(".", "p")
    return f"{CELL}_p_{size}_nf{len(d['stripes']) - 1}"


#---- devices from the kit's generators, their metal1 read back as pins --------

def generate(devices):
    tcl = ["snap internal", "load scratch -silent"]
    for name, d in sorted(devices.items()):
        if d["kind"] == "res":
            gen = (f"sky130_fd_pr__res_xhigh_po_5p73 inst_{name} w 5.73 l {d['l']:.3f} m 1 nx 1 "
                   "guard 1 glc 1 grc 1 gtc 0 gbc 0 viagl 100 viagr 100 full_metal 1")
        else:
            gen = (f"sky130_fd_pr__pfet_g5v0d10v5 inst_{name} w {d['w']} l {d['l']} "
                   f"nf {len(d['stripes']) - 1} guard 1 topc 1 botc 0 "
                   "viagl 100 viagr 100 viagt 0 viagb 0 full_metal 1")
        tcl += ["box 0 0 0 0", "magic::gencell sky130::" + gen,
                f"select cell inst_{name}",
                f"cellname rename [instance list celldef inst_{name}] {name}"]
    tcl.append("writeall force " + " ".join(sorted(devices)))
    magic("\n".join(tcl), "devices.tcl", OUT)
    return {name: read_pins(name, d) for name, d in devices.items()}


def read_pins(name, d):
    layers, box = read_mag(OUT, name)
    shapes = layers.get("metal1", [])
    tall = sorted((s for s in shapes if s[3] - s[1] > s[2] - s[0]), key=lambda s: s[0])
    wide = sorted((s for s in shapes if s[3] - s[1] <= s[2] - s[0]), key=lambda s: (s[1], s[0]))
    # a resistor: ring sides and two end pads; a pfet: ring sides, stripes and gate bars
    nf = 1 if d["kind"] == "res" else len(d["stripes"]) - 1
    n_tall, n_wide = (2, 2) if d["kind"] == "res" else (nf + 3, nf)
    if box is None or len(tall) != n_tall or len(wide) != n_wide:
        sys.exit(f"trim.py: {name}: {len(tall)} tall and {len(wide)} wide metal1 shapes, "
                 f"expected {n_tall} and {n_wide}")
    if d["kind"] == "res":
        return {"box": box, "ring": tall, "pads": wide}
    wide.sort(key=lambda s: s[0])
    return {"box": box, "ring": [tall[0], tall[-1]], "stripes": tall[1:-1], "gates": wide}


#---- placement ----------------------------------------------------------------
# Rows are stacked left of x = 0, the spine channel right of it. Every pin reaches
# an m2 track of its row's band below (pfet stripes, resistor bottom pads, rings) or
# above (gate bars, resistor top pads); each track runs to its net's m3 spine.

def lower_nets(d):
    return [d["bottom"], "VSS"] if d["kind"] == "res" else d["stripes"] + [d["body"]]


def upper_nets(d):
    return [d["top"]] if d["kind"] == "res" else d["gates"]


class Layout:
    def __init__(self, pins_of):
        self.pins_of = pins_of
        self.items = []          # (kind, args)
        self.bands = []          # (pins, y of the first track, step)

    def rect(self, layer, x0, y0, x1, y1):
        self.items.append(("rect", (layer, x0, y0, x1, y1)))

    def row(self, devs, x, y):
        lower, upper, height = [], [], 0
        for d, nxt in zip(devs, devs[1:] + devs[-1:]):
            pins = self.pins_of[cell_name(d)]
            bx0, by0, bx1, by1 = pins["box"]
            dx, dy = x - bx0, y - by0
            self.items.append(("cell", (cell_name(d), x, y)))
            mid = lambda s: (s[0] + s[2]) / 2 + dx
            if d["kind"] == "res":
                bottom, top = pins["pads"]
                lower.append((d["bottom"], mid(bottom), bottom[1] + dy, bottom[3] + dy))
                upper.append((d["top"], mid(top), top[1] + dy, top[3] + dy))
                for s in pins["ring"]:
                    lower.append(("VSS", mid(s), s[1] + dy, s[3] + dy))
            else:
                for net, s in zip(d["stripes"] + [d["body"]] * 2, pins["stripes"] + pins["ring"]):
                    lower.append((net, mid(s), s[1] + dy, s[3] + dy))
                for net, g in zip(d["gates"], pins["gates"]):
                    upper.append((net, mid(g), g[1] + dy, g[3] + dy))
            x += bx1 - bx0 + gap(d, nxt)
            height = max(height, by1 - by0)
        return lower, upper, y + height


def row_width(pins_of, devs):
    boxes = [pins_of[cell_name(d)]["box"] for d in devs]
    return sum(b[2] - b[0] for b in boxes) + sum(gap(d, nxt) for d, nxt in zip(devs, devs[1:]))


def stack_rows(lay, rows, y):
    for devs in rows:
        n_lower = len({n for d in devs for n in lower_nets(d)})
        n_upper = len({n for d in devs for n in upper_nets(d)})
        y_dev = y + (n_lower - 1) * TRACK_PITCH + BAND_GAP + 0.5
        x = -2.0 - row_width(lay.pins_of, devs)
        lower, upper, top = lay.row(devs, x, y_dev)
        lay.bands.append((lower, y_dev - BAND_GAP, -TRACK_PITCH))
        lay.bands.append((upper, top + BAND_GAP, TRACK_PITCH))
        y = top + BAND_GAP + (n_upper - 1) * TRACK_PITCH + ROW_GAP


#---- routing ------------------------------------------------------------------

def route(lay):
    tcl = ["snap internal", "addpath .", f"load {CELL} -silent"]

    def rect(layer, x0, y0, x1, y1):
        tcl.append(f"box values {snap(x0):.3f}um {snap(y0):.3f}um {snap(x1):.3f}um {snap(y1):.3f}um")
        tcl.append(f"paint {layer}")

    def square(layer, x, y, size):
        rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    tracks = {}
    for pins, y0, step in lay.bands:
        order = []
        for net, *_ in sorted(pins, key=lambda p: p[1]):
            if net not in order:
                order.append(net)
        ys = {net: y0 + k * step for k, net in enumerate(order)}
        for net, x, ylo, yhi in pins:
            y = ys[net]
            if y - 0.25 < ylo or y + 0.25 > yhi:
                lay.rect("metal1", x - 0.115, min(y - 0.25, ylo), x + 0.115, max(y + 0.25, yhi))
            # stripes are 0.23 um, narrower than via1 with its end enclosure
            lay.rect("metal1", x - VIA1 / 2, y - VIA1 / 2 - 0.06, x + VIA1 / 2, y + VIA1 / 2 + 0.06)
            lay.rect("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        for net in order:
            xs = [p[1] for p in pins if p[0] == net]
            tracks.setdefault(net, []).append((ys[net], min(xs), max(xs)))
    missing = [p for p in PORTS if p not in tracks and p != "VDD"]
    if missing:
        sys.exit(f"trim.py: ports with no pin: {missing}")

    # VDD has no device here (the wells sit on XB): a labelled spine of its own
    order = [p for p in PORTS if p in tracks or p == "VDD"]
    order += sorted(n for n in tracks if n not in PORTS and len(tracks[n]) > 1)
    spine = {net: 1.0 + k * SPINE_PITCH for k, net in enumerate(order)}

    for kind, args in lay.items:
        if kind == "cell":
            # getcell puts a generated cell's FIXED_BBOX corner at the box
            cell, x0, y0 = args
            tcl.append(f"box values {snap(x0):.3f}um {snap(y0):.3f}um {snap(x0):.3f}um {snap(y0):.3f}um")
            tcl.append(f"getcell {cell}")
        else:
            rect(*args)

    ys_all = [t[0] for ts in tracks.values() for t in ts]
    y_top = max(ys_all) + 3.0
    spine_y = {"VDD": [y_top - 1.0]}
    for net, ts in tracks.items():
        for y, x0, x1 in ts:
            if net in spine:
                x1 = max(x1, spine[net])
                square("via2", spine[net], y, VIA2)
                spine_y.setdefault(net, []).append(y)
            rect("metal2", x0 - 0.25, y - TRACK_W / 2, x1 + 0.25, y + TRACK_W / 2)
    for net, ys in spine_y.items():
        sx = spine[net]
        rect("metal3", sx - SPINE_W / 2, min(ys) - 0.25, sx + SPINE_W / 2,
             y_top if net in PORTS else max(ys) + 0.25)

    #---- labels: ports at the top of their spines, every other net on a spine or track
    for net in PORTS:
        sx = spine[net]
        tcl.append(f"box values {snap(sx - SPINE_W / 2):.3f}um {snap(y_top - 1.0):.3f}um "
                   f"{snap(sx + SPINE_W / 2):.3f}um {snap(y_top):.3f}um")
        tcl += [f"label {net} c metal3", "port make"]
    for net, ts in sorted(tracks.items()):
        if net in PORTS:
            continue
        if net in spine:
            sx, y = spine[net], min(spine_y[net])
            box, layer = (sx - SPINE_W / 2, y, sx + SPINE_W / 2, y + 0.2), "metal3"
        else:
            y, x0, _ = ts[0]
            box, layer = (x0, y - TRACK_W / 2, x0 + 0.2, y + TRACK_W / 2), "metal2"
        tcl.append("box values " + " ".join(f"{snap(v):.3f}um" for v in box))
        tcl.append(f"label {net} c {layer}")

    tcl += ["select top cell", "save", f"gds write ../{CELL}.gds"]
    return "\n".join(tcl)


def main():
    fresh(OUT)
    rows = rows_of(netlist_resistors())
    devices = {cell_name(d): d for row in rows for d in row}
    lay = Layout(generate(devices))
    stack_rows(lay, rows, 0.0)
    magic(route(lay), "top.tcl", OUT)
    gds = os.path.join(os.path.dirname(OUT), CELL + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"trim.py: magic wrote no {gds}")
    print(f"trim.py: wrote {os.path.relpath(gds, ROOT)}")


if __name__ == "__main__":
    main()
