#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# amp.py  bowref_amp layout: pair, loads, second stage, Cc array
#-------------------------------------------------------------------------------

import math
import os
import re
import sys

from magic_batch import fresh, magic, merge, read_mag, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "amp")
SCHEMATIC = os.path.join(ROOT, "spice", "bowref_amp.spice")
CELL = "bowref_amp"
PORTS = "VDD VSS INP INN G IBN EN_B".split()


#---- Cc units and resistors, as the schematic has them ------------------------

def schematic():
    with open(SCHEMATIC) as fh:
        text = fh.read()
    units = re.findall(r"^XCC\w*\s+cz\s+G\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", text, re.M)
    shunt = re.findall(r"^XCG\w*\s+G\s+VDD\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", text, re.M)
    if not units or len(set(units + shunt)) != 1:
        sys.exit(f"amp.py: Cc and CG in {SCHEMATIC}: expected units of one size, found {sorted(set(units + shunt))}")
    res = {}
    for name in ("XRZ", "XRW"):
        m = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+VSS\s+sky130_fd_pr__res_xhigh_po\s+w=(\S+)\s+l=(\S+)", text, re.M)
        if not m:
            sys.exit(f"amp.py: no {name} in {SCHEMATIC}")
        res[name] = (m.group(1), m.group(2), float(m.group(3)), float(m.group(4)))
    w, l = (float(v) for v in units[0])
    return len(units), len(shunt), w, l, res


#---- devices, nets of stripes left to right and of gates ----------------------

def mos(kind, w, l, stripes, gates, body=None, iso=False):
    stripes, gates = stripes.split(), gates.split()
    if len(gates) == 1:
        gates = gates * (len(stripes) - 1)
    return {"kind": kind, "w": w, "l": l, "stripes": stripes, "gates": gates, "iso": iso,
            "body": body or ("VDD" if kind == "pfet" else "VSS")}


# pair: cross-quad over two rows, AABBBBAA and BBAAAABB (A = XM1, B = XM2); the
# end fingers are dummies on the tail, gates at VSS
PAIR_ROWS = [
    [mos("nfet", 20, 8, "tail tail nd tail x tail x tail nd tail tail",
         "VSS INN INN INP INP INP INP INN INN VSS")],
    [mos("nfet", 20, 8, "tail tail x tail nd tail nd tail x tail tail",
         "VSS INP INP INN INN INN INN INP INP VSS")],
]

# loads ABBA, one finger a letter, dummies at the ends off on nd
LOAD_ROWS = [
    [mos("pfet", 12.5, 20, "nd nd VDD x VDD nd nd", "VDD nd nd nd nd VDD")],
]

# second stage, G keeper (a stack of four in one diffusion) and bias, above the
# loads and away from the pair
BIAS_ROWS = [
    # XM5 and XMN2 stay single fingers, as the schematic says
    [mos("nfet", 5, 4, "VSS IBN", "IBN"),
     mos("nfet", 5, 4, "VSS tail", "IBN"),
     mos("nfet", 40, 2, "sw G", "IBN"),
     mos("nfet", 2, 0.5, "VSS IBN", "VSS"),
     mos("nfet", 1, 1, "VSS IBN", "EN_B")],
    [mos("pfet", 14.4, 3, "VDD G", "x"),
     mos("pfet", 0.42, 20, "VDD k1 k2 k3 G", "nd")],
    # headroom clamps, each in its own p-well on its source inside a deep n-well
    [mos("nfet", 10, 1, "VDD G", "INN", body="G", iso=True),
     mos("nfet", 10, 1, "x nd", "INN", body="nd", iso=True)],
]

#---- drawing rules (um) -------------------------------------------------------

TRACK_W, TRACK_PITCH = 0.28, 0.44
SPINE_W, SPINE_PITCH = 0.40, 0.90
VIA1, VIA2, VIA3 = 0.26, 0.28, 0.32
GAP = {"pfet": 3.0, "nfet": 1.2, "iso": 9.0, "res": 1.5}
MCON = 0.17
BAND_GAP = 1.4               # device edge to first track: an m1 stub, then li past the guard ring
ROW_GAP = 2.5
CAP_GAP = 11.0               # between arrays: a bus each and their tracks
CAP_PITCH = (33.0, 31.6)     # MIM unit of 30 x 30 in the kit's array
ISO = (1.5, 2.6, 3.2, 3.7)   # from the guard ring: n-well ring in, tap centre, deep n-well, n-well ring out


def cell_name(d):
    size = f"w{d['w']}_l{d['l']}".replace(".", "p")
    return f"{CELL}_{d['kind'][0]}_{size}_nf{len(d['stripes']) - 1}"


def res_name(w, l):
    return f"{CELL}_r_w{w}_l{l}".replace(".", "p")


def cap_name(nx, ny):
    return f"{CELL}_cc_{nx}x{ny}"


#---- devices from the kit's generators, their metal read back as pins ---------

def generate(devices, resistors, caps, unit, script):
    tcl = ["snap internal", "load scratch -silent"]

    def gen(name, call):
        tcl.extend(["box 0 0 0 0", f"magic::gencell {call}", f"select cell inst_{name}",
                    f"cellname rename [instance list celldef inst_{name}] {name}"])

    for name, d in sorted(devices.items()):
        gen(name, f"sky130::sky130_fd_pr__{d['kind']}_g5v0d10v5 inst_{name} "
                  f"w {d['w']} l {d['l']} nf {len(d['stripes']) - 1} guard 1 topc 1 botc 0 "
                  "viagl 100 viagr 100 viagt 0 viagb 0 full_metal 1")
    for name, (w, l) in sorted(resistors.items()):
        wname = f"{w:.2f}".replace(".", "p")
        gen(name, f"sky130::sky130_fd_pr__res_xhigh_po_{wname} inst_{name} w {w} l {l} "
                  "guard 1 full_metal 1 viagl 100 viagr 100")
    for name, (nx, ny) in sorted(caps.items()):
        gen(name, f"sky130::sky130_fd_pr__cap_mim_m3_1 inst_{name} w {unit[0]} l {unit[1]} "
                  f"nx {nx} ny {ny}")
    tcl.append("writeall force " + " ".join(sorted(devices) + sorted(resistors) + sorted(caps)))
    magic("\n".join(tcl), script + ".tcl", OUT)
    pins = {name: mos_pins(name, d) for name, d in devices.items()}
    pins.update({name: res_pins(name) for name in resistors})
    pins.update({name: cap_pins(name) for name in caps})
    return pins



def mos_pins(name, d):
    shapes, box = read_mag(OUT, name)
    m1 = shapes.get("metal1", [])
    tall = sorted((s for s in m1 if s[3] - s[1] > s[2] - s[0]), key=lambda s: s[0])
    wide = sorted((s for s in m1 if s[3] - s[1] <= s[2] - s[0]), key=lambda s: s[0])
    nf = len(d["stripes"]) - 1
    if box is None or len(tall) != nf + 3 or len(wide) != nf:
        sys.exit(f"amp.py: {name}: {len(tall)} stripes and {len(wide)} gate bars, expected {nf + 3} and {nf}")
    return {"box": box, "ring": [tall[0], tall[-1]], "stripes": tall[1:-1], "gates": wide}


def res_pins(name):
    # ring sides (left, right) and the two end pads, bottom then top
    shapes, box = read_mag(OUT, name)
    m1 = sorted(shapes.get("metal1", []), key=lambda s: (s[0], s[1]))
    if box is None or len(m1) != 4:
        sys.exit(f"amp.py: {name}: {len(m1)} metal1 shapes, expected 4")
    return {"box": box, "ring": [m1[0], m1[3]], "ends": sorted(m1[1:3], key=lambda s: s[1])}


def cap_pins(name):
    # bottom plates: the generator's m4 strips that reach the array's lower edge;
    # top plates: a stub up from the middle of each top-row unit
    shapes, box = read_mag(OUT, name, raw=True)
    m4, m3 = shapes["metal4"], shapes["metal3"]
    units = merge(shapes["mimcap"])
    y0 = min(s[1] for s in m4)
    x0, x1 = min(s[0] for s in m3), max(s[2] for s in m3)
    y_top = max(u[3] for u in units)
    top = sorted([(u[0] + u[2]) / 2 - 0.26, u[3] - 1.0, (u[0] + u[2]) / 2 + 0.26, u[3]]
                 for u in units if u[3] == y_top)
    bot = sorted(s for s in m4 if s[1] == y0 and not any(u[0] <= s[0] and s[2] <= u[2] for u in units))
    if len(top) != len(bot):
        sys.exit(f"amp.py: {name}: {len(top)} top-plate and {len(bot)} bottom-plate stubs")
    y1 = max(max(s[3] for s in m4), y_top)
    return {"box": [x0, y0, x1, y1], "fixed": box, "top": top, "bot": bot}


#---- placement ----------------------------------------------------------------
# Frame L (the MIM arrays over their VDD plane, and the rows under it) lies left of
# x = 0, frame R (the pair) right of the spine channel. A device's m1 pin reaches an
# m1 track of its row's band by li, an array's m3 pin an m2 track by via2; each track
# runs to its net's m3 spine.

class Layout:
    def __init__(self, pins_of):
        self.pins_of = pins_of
        self.items = []          # (frame, kind, args)
        self.bands = []          # (frame, pins, y of the first track, step)

    def rect(self, frame, layer, x0, y0, x1, y1):
        self.items.append((frame, "rect", (layer, x0, y0, x1, y1)))

    def ring(self, frame, layer, x0, y0, x1, y1, w):
        self.rect(frame, layer, x0, y0, x1, y0 + w)
        self.rect(frame, layer, x0, y1 - w, x1, y1)
        self.rect(frame, layer, x0, y0, x0 + w, y1)
        self.rect(frame, layer, x1 - w, y0, x1, y1)

    def place(self, frame, cell, x, y):
        self.items.append((frame, "cell", (cell, x, y)))

    def row(self, frame, devs, x, y):
        lower, upper, height = [], [], 0
        for d in devs:
            pins = self.pins_of[cell_name(d)]
            bx0, by0, bx1, by1 = pins["box"]
            if d["iso"]:
                x += ISO[3]
            dx, dy = x - bx0, y - by0
            self.place(frame, cell_name(d), x, y)
            nets = d["stripes"] + [d["body"]] * 2
            for net, s in zip(nets, pins["stripes"] + pins["ring"]):
                lower.append((net, (s[0] + s[2]) / 2 + dx, s[1] + dy, s[3] + dy))
            for net, g in zip(d["gates"], pins["gates"]):
                upper.append((net, (g[0] + g[2]) / 2 + dx, g[1] + dy, g[3] + dy))
            if d["iso"]:
                lower += self.isolate(frame, x, y, x + bx1 - bx0, y + by1 - by0)
                x += ISO[3]
            x += bx1 - bx0 + GAP["iso" if d["iso"] else d["kind"]]
            height = max(height, by1 - by0)
        return lower, upper, y + height

    def isolate(self, frame, x0, y0, x1, y1):
        # deep n-well under the guard ring, n-well ring on VDD round it, p-well inside
        n_in, tap, dn, n_out = ISO
        self.rect(frame, "dnwell", x0 - dn, y0 - dn, x1 + dn, y1 + dn)
        self.rect(frame, "pwell", x0 - n_in, y0 - n_in, x1 + n_in, y1 + n_in)
        self.ring(frame, "nwell", x0 - n_out, y0 - n_out, x1 + n_out, y1 + n_out, n_out - n_in)
        self.ring(frame, "mvnsubdiff", x0 - tap - 0.3, y0 - tap - 0.3, x1 + tap + 0.3, y1 + tap + 0.3, 0.6)
        self.ring(frame, "mvnsubdiffcont", x0 - tap - 0.085, y0 - tap - 0.085, x1 + tap + 0.085,
                  y1 + tap + 0.085, 0.17)
        self.ring(frame, "locali", x0 - tap - 0.2, y0 - tap - 0.2, x1 + tap + 0.2, y1 + tap + 0.2, 0.4)
        pins = []
        for x in (x0 - tap, x1 + tap):
            self.rect(frame, "viali", x - 0.085, y0 - tap + 0.3, x + 0.085, y1 + tap - 0.3)
            self.rect(frame, "metal1", x - 0.145, y0 - tap + 0.2, x + 0.145, y1 + tap - 0.2)
            pins.append(("VDD", x, y0 - tap + 0.2, y1 + tap - 0.2))
        return pins


def row_width(pins_of, devs):
    boxes = [pins_of[cell_name(d)]["box"] for d in devs]
    return sum(b[2] - b[0] for b in boxes) + sum(GAP[d["kind"]] for d in devs[1:])


def clear(y, height, windows):
    # lowest start at or above y whose span misses every keep-out window
    for w0, w1 in sorted(windows):
        if y < w1 and y + height > w0:
            y = w1
    return y


def stack_rows(lay, frame, rows, x_of, y, windows=()):
    # stripes and ring sides reach down into a band under the row, gate bars up into one above
    for devs in rows:
        n_lower = len({n for d in devs for n in d["stripes"] + [d["body"]] + (["VDD"] if d["iso"] else [])})
        n_upper = len({n for d in devs for n in d["gates"]})
        margin = ISO[3] if any(d["iso"] for d in devs) else 0
        height = max(lay.pins_of[cell_name(d)]["box"][3] - lay.pins_of[cell_name(d)]["box"][1] for d in devs)
        below = (n_lower - 1) * TRACK_PITCH + BAND_GAP + 0.5 + margin
        above = BAND_GAP + margin + (n_upper - 1) * TRACK_PITCH
        y = clear(y, below + height + above + 0.5, windows)
        y_dev = y + below
        lower, upper, top = lay.row(frame, devs, x_of(devs), y_dev)
        lay.bands.append((frame, lower, y_dev - BAND_GAP - margin, -TRACK_PITCH, "m1"))
        lay.bands.append((frame, upper, top + BAND_GAP + margin, TRACK_PITCH, "m1"))
        y = top + above + ROW_GAP
    return y


def res_row(lay, frame, res, x_left, y, windows=()):
    # resistors upright side by side: lower ends and rings down, upper ends up
    names = [res_name(w, l) for _, _, w, l in res]
    boxes = [lay.pins_of[n]["box"] for n in names]
    x = x_left
    n_lower = len({r[0] for r in res} | {"VSS"})
    below = (n_lower - 1) * TRACK_PITCH + BAND_GAP + 0.5
    above = BAND_GAP + (len({r[1] for r in res}) - 1) * TRACK_PITCH
    y = clear(y, below + max(b[3] - b[1] for b in boxes) + above + 0.5, windows)
    y_dev = y + below
    lower, upper, top = [], [], y_dev
    for (a, b, w, l), name, (bx0, by0, bx1, by1) in zip(res, names, boxes):
        pins = lay.pins_of[name]
        dx, dy = x - bx0, y_dev - by0
        lay.place(frame, name, x, y_dev)
        for s in pins["ring"]:
            lower.append(("VSS", (s[0] + s[2]) / 2 + dx, s[1] + dy, s[3] + dy))
        lo, hi = pins["ends"]
        lower.append((a, (lo[0] + lo[2]) / 2 + dx, lo[1] + dy, lo[3] + dy))
        upper.append((b, (hi[0] + hi[2]) / 2 + dx, hi[1] + dy, hi[3] + dy))
        x += bx1 - bx0 + GAP["res"]
        top = max(top, y_dev + by1 - by0)
    lay.bands.append((frame, lower, y_dev - BAND_GAP, -TRACK_PITCH, "m1"))
    lay.bands.append((frame, upper, top + BAND_GAP, TRACK_PITCH, "m1"))
    return top + above + ROW_GAP


def cap_array(lay, frame, parts, x_right, y):
    # arrays stacked upward, right-aligned; top plates joined by an m4 bus above each
    # array, bottom plates by one below; both buses reach an m3 pin right of the arrays
    x_pin = x_right - 1.0
    plane = [math.inf, math.inf, -math.inf, -math.inf]
    buses = []
    for name, (bot_net, top_net) in parts.items():
        pins = lay.pins_of[name]
        bx0, by0, bx1, by1 = pins["box"]
        dx, dy = x_pin - 2.0 - bx1, y + 4.0 - by0
        lay.place(frame, name, dx + pins["fixed"][0], dy + pins["fixed"][1])
        for plate, bus_y, stubs, net in (("bot", by0 - 2.0, pins["bot"], bot_net),
                                         ("top", by1 + 2.0, pins["top"], top_net)):
            y_bus = bus_y + dy
            for s in stubs:
                ys = (s[1] + dy, y_bus) if plate == "top" else (y_bus, s[3] + dy)
                lay.rect(frame, "metal4", s[0] + dx, min(ys), s[2] + dx, max(ys))
            lay.rect(frame, "metal4", stubs[0][0] + dx, y_bus - 0.5, x_pin + 0.4, y_bus + 0.5)
            lay.rect(frame, "metal3", x_pin - 0.4, y_bus - 0.4, x_pin + 0.4, y_bus + 0.4)
            lay.rect(frame, "via3", x_pin - VIA3 / 2, y_bus - VIA3 / 2, x_pin + VIA3 / 2, y_bus + VIA3 / 2)
            side = -1 if plate == "bot" else 1
            band_y = y_bus + side * 2.5
            lay.bands.append((frame, [(net, x_pin, min(y_bus, band_y), max(y_bus, band_y), "m3")],
                              band_y, side * TRACK_PITCH, "m2"))
            buses.append(y_bus)
            plane = [min(plane[0], bx0 + dx - 1.0), min(plane[1], y_bus - 1.5),
                     x_pin - 1.0, max(plane[3], y_bus + 1.5)]
        y = by1 - by0 + y + 8.0 + 3.0
    # the m2 tracks of the buses between arrays: rows under the arrays keep their
    # tracks off these heights, where the tracks' vias at the spines would meet them
    windows = [(buses[k] - 1.0, buses[k + 1] + 1.0) for k in range(1, len(buses) - 1, 2)]
    windows.append((buses[-1] - 1.0, buses[-1] + 4.0))
    return plane, windows


def shield(lay, frame, plane):
    # The bottom plates are metal3 and would face the substrate, and Cc ties both of
    # its nets to G above a few kHz: an m2 plane on VDD under every array keeps G and
    # cz off VSS. It reaches its VDD track by a tab down from its lower right corner.
    lay.rect(frame, "metal2", *plane)
    x_tab, y_tab = plane[2] - 1.0, plane[1] - 4.5
    lay.bands.append((frame, [("VDD", x_tab, y_tab, plane[1] + 0.5, "m2")], y_tab, -TRACK_PITCH, "m2"))


#---- routing ------------------------------------------------------------------

def route(lay):
    tracks, vias = {}, []
    for frame, pins, y0, step, layer in lay.bands:
        order = []
        for net, *_ in sorted(pins, key=lambda p: p[1]):
            if net not in order:
                order.append(net)
        ys = {net: y0 + k * step for k, net in enumerate(order)}
        for net, x, ylo, yhi, *kind in pins:
            y = ys[net]
            if kind == ["m2"]:
                lay.rect(frame, "metal2", x - 0.5, min(y - 0.2, ylo), x + 0.5, max(y + 0.2, yhi))
                continue
            if kind:
                lay.rect(frame, "metal3", x - 0.2, min(y - 0.2, ylo), x + 0.2, max(y + 0.2, yhi))
                vias.append((frame, "via2", x, y, VIA2))
                continue
            # m1 tracks under the plane: the pin's m1 reaches past the guard ring, li
            # crosses the other tracks of the band, a contact at each end
            y_sw = y0 - math.copysign(0.7, step)
            lay.rect(frame, "metal1", x - 0.115, min(y_sw - 0.145, ylo), x + 0.115, max(y_sw + 0.145, yhi))
            lay.rect(frame, "locali", x - 0.115, min(y, y_sw) - 0.165, x + 0.115, max(y, y_sw) + 0.165)
            for yc in (y_sw, y):
                vias.append((frame, "viali", x, yc, MCON))
                lay.rect(frame, "metal1", x - 0.145, yc - 0.145, x + 0.145, yc + 0.145)
        for net in order:
            xs = [p[1] for p in pins if p[0] == net]
            tracks.setdefault(net, []).append((frame, ys[net], min(xs), max(xs), layer))
    missing = [p for p in PORTS if p not in tracks]
    if missing:
        sys.exit(f"amp.py: ports with no pin: {missing}")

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
    for frame, layer, x0, y0, size in vias:
        square(layer, x0 + shift[frame], y0, size)

    ys_all = [t[1] for ts in tracks.values() for t in ts]
    y_top = max(ys_all) + 3.0
    y_link = min(ys_all) - 2.0
    spine_y = {}
    for net, ts in tracks.items():
        for frame, y, x0, x1, layer in ts:
            x0, x1 = x0 + shift[frame], x1 + shift[frame]
            if net in spine[frame]:
                sx = spine[frame][net]
                x0, x1 = min(x0, sx), max(x1, sx)
                square("via2", sx, y, VIA2)
                if layer == "m1":
                    square("via1", sx, y, VIA1)
                    rect("metal2", sx - 0.25, y - 0.25, sx + 0.25, y + 0.25)
                spine_y.setdefault((frame, net), []).append(y)
            rect("metal1" if layer == "m1" else "metal2", x0 - 0.25, y - TRACK_W / 2, x1 + 0.25, y + TRACK_W / 2)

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
            f, y, x0, _, layer = ts[0]
            box = (x0 + shift[f], y - TRACK_W / 2, x0 + shift[f] + 0.2, y + TRACK_W / 2)
            layer = "metal1" if layer == "m1" else "metal2"
        tcl.append("box values " + " ".join(f"{snap(v):.3f}um" for v in box))
        tcl.append(f"label {net} c {layer}")

    tcl += ["select top cell", "save", f"gds write ../{CELL}.gds"]
    return "\n".join(tcl)


def cap_parts(n_cc, n_cg, nx):
    # Cc in full rows of nx units and the rest in one short row, CG above it the same way
    parts, nets = {}, {}
    for count, tag, pair in ((n_cc, "", ("G", "cz")), (n_cg, "_g", ("VDD", "G"))):
        for cols, rows in ((nx, count // nx), (count % nx, 1)):
            if cols and rows:
                name = cap_name(cols, rows) + tag
                parts[name], nets[name] = (cols, rows), pair
    return parts, nets


def main():
    fresh(OUT)
    n_cc, n_cg, cw, cl, res = schematic()
    rows = PAIR_ROWS + LOAD_ROWS + BIAS_ROWS
    devices = {cell_name(d): d for row in rows for d in row}
    resistors = {res_name(w, l): (w, l) for _, _, w, l in res.values()}
    pins = generate(devices, resistors, {}, (cw, cl), "devices")
    rz = [res["XRZ"], res["XRW"]]
    under = LOAD_ROWS + BIAS_ROWS

    # the stacks, drawn once aside for their sizes
    trial = Layout(pins)
    height = stack_rows(trial, "L", under, lambda devs: 0.0, res_row(trial, "L", rz, 0.0, 0.0))
    width = max(max(row_width(pins, devs) + ISO[3] * 2 * sum(d["iso"] for d in devs) for devs in under),
                sum(pins[res_name(w, l)]["box"][2] - pins[res_name(w, l)]["box"][0] for *_, w, l in rz))
    beside_height = stack_rows(trial, "R", PAIR_ROWS, lambda devs: 0.0, 0.0)
    beside_width = max(row_width(pins, devs) for devs in PAIR_ROWS)

    # The loads, the second stage, the bias and the resistors sit under the arrays,
    # below the plane (frame L). The pair stays off the plane, beside the channel
    # (frame R): under the plane T took 80 fF from VDD. The array's row length is the
    # one that gives the least area at an aspect ratio of 3 or less.
    def area(nx):
        parts, _ = cap_parts(n_cc, n_cg, nx)
        tall = max(sum(r * CAP_PITCH[1] + CAP_GAP for _, r in parts.values()), beside_height,
                   height + CAP_GAP * (len(parts) - 1))
        wide = nx * CAP_PITCH[0] + beside_width + 20.0
        if nx * CAP_PITCH[0] < width + 8.0 or max(wide, tall) > 3 * min(wide, tall):
            return math.inf
        return wide * tall
    nx = min(range(2, 41), key=area)
    parts, nets = cap_parts(n_cc, n_cg, nx)
    pins.update(generate({}, {}, parts, (cw, cl), "caps"))
    lay = Layout(pins)
    plane, windows = cap_array(lay, "L", nets, -2.0, 0.0)
    # right-aligned under the arrays, so that their tracks to the channel stay short
    def x_right(devs):
        return plane[2] - 3.0 - row_width(pins, devs) - ISO[3] * 2 * sum(d["iso"] for d in devs)
    res_width = sum(pins[res_name(w, l)]["box"][2] - pins[res_name(w, l)]["box"][0] for *_, w, l in rz)
    y = res_row(lay, "L", rz, plane[2] - 3.0 - res_width - GAP["res"], plane[1] + 0.5, windows)
    top = stack_rows(lay, "L", under, x_right, y, windows)
    shield(lay, "L", [plane[0], plane[1], plane[2], max(plane[3], top)])
    stack_rows(lay, "R", PAIR_ROWS, lambda devs: 0.0, plane[1])
    magic(route(lay), "top.tcl", OUT)
    gds = os.path.join(os.path.dirname(OUT), CELL + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"amp.py: magic wrote no {gds}")
    print(f"amp.py: wrote {os.path.relpath(gds, ROOT)}")


if __name__ == "__main__":
    main()
