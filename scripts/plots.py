#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
#-------------------------------------------------------------------------------
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def read(path, key, unit):
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing: run `make test` first")
    xs, ys = [], []
    with open(path) as fh:
        for line in fh:
            f = line.split()
            if len(f) == 4 and f[0] == key and f[2] == unit:
                xs.append(float(f[1]))
                ys.append(float(f[3]))
    if not xs:
        sys.exit(f"plots: no '{key} ... {unit}' lines in {path}")
    return xs, ys


def plot(curves, xlabel, ylabel, title, path, hline=None):
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    for label, (x, y) in curves:
        ax.plot(x, y, marker="o", ms=3, label=label)
    if hline is not None:
        ax.axhline(hline, color="k", lw=0.5)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/bowref/spec"
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "doc", "plots")
    os.makedirs(out, exist_ok=True)
    temps = []
    codes = []
    for c in CORNERS:
        t, v = read(os.path.join(spec, "tempco", c, "run.log"), "temp", "vref_v")
        temps.append((c, (t, [x * 1000 for x in v])))
        codes.append((c, read(os.path.join(spec, "trim", c + "_temp_27", "run.log"), "code", "vref_mv")))
    plot(temps, "temperature (C)", "VREF (mV)",
         "VREF after trim at 27 C (tempco bench, resistor tc restored)",
         os.path.join(out, "vref_vs_temp.png"))
    plot(codes, "trim code", "VREF (mV)", "VREF against trim code at 27 C (trim bench)",
         os.path.join(out, "vref_vs_code.png"), hline=1200)


if __name__ == "__main__":
    main()
