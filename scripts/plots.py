#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
#-------------------------------------------------------------------------------
import argparse
import glob
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def need(path):
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing: plot from a whole sign-off run")
    return path


def tagged(path, key, unit):
    xs, ys = [], []
    with open(need(path)) as fh:
        for line in fh:
            f = line.split()
            if len(f) == 4 and f[0] == key and f[2] == unit:
                xs.append(float(f[1]))
                ys.append(float(f[3]))
    if not xs:
        sys.exit(f"plots: no '{key} ... {unit}' lines in {path}")
    return xs, ys


def columns(path, *index):
    rows = []
    with open(need(path)) as fh:
        for line in fh:
            f = line.split()
            if f:
                rows.append([float(f[i]) for i in index])
    if len(rows) < 2:
        sys.exit(f"plots: {path} holds no curve")
    return list(zip(*rows))


def figure(title, run, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(5.2, 2.4 + 1.6 * rows), dpi=100, squeeze=False)
    fig.suptitle(f"{title}\n{run}", fontsize=7)
    return fig, [a[0] for a in axes]


def finish(fig, axes, path):
    for ax in axes:
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
        if ax.get_legend_handles_labels()[0]:
            ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description="doc/plots/*.png from a sign-off run's folders")
    ap.add_argument("spec", nargs="?", default="build/signoff/bowref/spec", help="the run's spec folder")
    ap.add_argument("--run", required=True, help="the run's name, printed on every plot")
    ap.add_argument("--schematic", required=True,
                    help="spec folder of the line_step bench run on the schematics (`make line-step-schematic`)")
    args = ap.parse_args()
    spec, run = args.spec, args.run
    out = os.path.join(ROOT, "doc", "plots")
    os.makedirs(out, exist_ok=True)

    # VREF against temperature, corners and mismatch samples
    fig, (ax,) = figure("VREF after the 27 C trim (tempco bench, extracted core)", run)
    samples = sorted(glob.glob(os.path.join(spec, "tempco", "tt_sample_*", "run.log")))
    for i, path in enumerate(samples):
        t, v = tagged(path, "temp", "vref_v")
        ax.plot(t, [x * 1e3 for x in v], color="0.7", lw=0.7, label="tt mismatch samples" if i == 0 else None)
    for c in CORNERS:
        t, v = tagged(os.path.join(spec, "tempco", c, "run.log"), "temp", "vref_v")
        ax.plot(t, [x * 1e3 for x in v], marker="o", ms=2.5, label=c)
    ax.set_xlabel("temperature (C)", fontsize=7)
    ax.set_ylabel("VREF (mV)", fontsize=7)
    finish(fig, [ax], os.path.join(out, "vref_vs_temp.png"))

    # VREF against code
    fig, (ax,) = figure("VREF against trim code at 27 C (trim bench)", run)
    for c in CORNERS:
        k, v = tagged(os.path.join(spec, "trim", c + "_temp_27", "run.log"), "code", "vref_mv")
        ax.plot(k, v, marker="o", ms=2, label=c)
    ax.axhline(1200, color="k", lw=0.5)
    ax.set_xlabel("trim code", fontsize=7)
    ax.set_ylabel("VREF (mV)", fontsize=7)
    finish(fig, [ax], os.path.join(out, "vref_vs_code.png"))

    # noise density
    fig, (ax,) = figure("VREF noise density, 100 pF (.noise, noise bench)", run)
    for c in CORNERS:
        f, n = columns(os.path.join(spec, "noise", c, "noise_curve.txt"), 0, 1)
        ax.loglog(f, [x * 1e9 for x in n], label=c)
    ax.set_xlabel("frequency (Hz)", fontsize=7)
    ax.set_ylabel("noise (nV/rtHz)", fontsize=7)
    finish(fig, [ax], os.path.join(out, "noise_density.png"))

    # PSRR and loop gain
    fig, (ax1, ax2) = figure("PSRR (psrr bench) and loop gain, 100 pF on VREF (loop bench)", run, rows=2)
    for c in CORNERS:
        f, h = columns(os.path.join(spec, "psrr", c, "psrr_curve.txt"), 0, 1)
        ax1.semilogx(f, [-x for x in h], label=c)
        f, g, p = columns(os.path.join(spec, "loop", c, "loop_curve.txt"), 0, 1, 3)
        line, = ax2.semilogx(f, g, label=f"{c} gain (dB)")
        ax2.semilogx(f, p, ls="--", color=line.get_color(), lw=0.8, label=f"{c} phase (deg)")
    ax1.set_ylabel("PSRR (dB)", fontsize=7)
    ax2.axhline(0, color="k", lw=0.5)
    ax2.set_xlabel("frequency (Hz)", fontsize=7)
    ax2.set_ylabel("loop gain, phase", fontsize=7)
    finish(fig, [ax1, ax2], os.path.join(out, "psrr_loop.png"))

    # start-up
    fig, (ax,) = figure("VREF from the start of a 10 us VDD ramp (startup bench)", run)
    for c in CORNERS:
        for temp in (-40, 125):
            t, v = columns(os.path.join(spec, "startup", f"{c}_temp_{temp}", "startup_curve.txt"), 0, 1)
            ax.plot([x * 1e6 for x in t], v, lw=0.8, label=f"{c}, {temp} C")
    ax.set_xlim(0, 80)
    ax.set_xlabel("time (us)", fontsize=7)
    ax.set_ylabel("VREF (V)", fontsize=7)
    finish(fig, [ax], os.path.join(out, "startup.png"))

    # line and load transients
    fig, (ax1, ax2) = figure("VREF after 0.5 V VDD steps with 100 ns edges, then 100 nA of load (line_load bench)",
                             run, rows=2)
    for c in CORNERS:
        rows = [r for r in zip(*columns(os.path.join(spec, "line_load", c, "line_load_curve.txt"), 0, 1, 3))
                if r[0] >= 150e-6]
        t, v, d = zip(*rows)
        base = next(x for tt, x in zip(t, v) if tt >= 190e-6)
        line, = ax1.plot([x * 1e6 for x in t], [(x - base) * 1e3 for x in v], lw=0.8, label=f"{c} VREF")
        ax2.plot([x * 1e6 for x in t], d, lw=0.8, color=line.get_color(), label=f"{c} VDD")
    ax1.set_xlim(150, 800)
    ax2.set_xlim(150, 800)
    ax1.set_ylabel("VREF - VREF(200 us) (mV)", fontsize=7)
    ax2.set_ylabel("VDD (V)", fontsize=7)
    ax2.set_xlabel("time (us)", fontsize=7)
    finish(fig, [ax1, ax2], os.path.join(out, "line_load.png"))

    # line step, extracted beside schematic
    fig, (ax1, ax2) = figure("1 V VDD step in 1 us (line_step), extracted solid, schematic dashed",
                             run, rows=2)
    for c in CORNERS:
        line = None
        for folder, style in ((spec, "-"), (args.schematic, "--")):
            rows = [r for r in zip(*columns(os.path.join(folder, "line_step", c, "line_step_curve.txt"), 0, 1, 3))
                    if r[0] >= 280e-6]
            t, v, d = zip(*rows)
            base = next(x for tt, x in zip(t, v) if tt >= 290e-6)
            kw = {"color": line.get_color()} if line else {}
            drawn, = ax1.plot([x * 1e6 for x in t], [(x - base) * 1e3 for x in v], ls=style, lw=0.8,
                              label=f"{c} {'extracted' if style == '-' else 'schematic'}", **kw)
            line = line or drawn
        ax2.plot([x * 1e6 for x in t], d, lw=0.8, color=line.get_color(), label=f"{c} VDD")
    for ax in (ax1, ax2):
        ax.set_xlim(280, 700)
    ax1.set_ylabel("VREF - VREF(290 us) (mV)", fontsize=7)
    ax2.set_ylabel("VDD (V)", fontsize=7)
    ax2.set_xlabel("time (us)", fontsize=7)
    finish(fig, [ax1, ax2], os.path.join(out, "line_step.png"))

    # model against transistors
    fig, (ax,) = figure("Model minus transistors, trimmed VREF (model bench)", run)
    for c in CORNERS:
        with open(need(os.path.join(spec, "model", c, "model.json"))) as fh:
            m = json.load(fh)
        temps = sorted(int(t) for t in m["model_v"])
        ax.plot(temps, [(m["model_v"][str(t)] - m["transistors_v"][str(t)]) * 1e3 for t in temps],
                marker="o", ms=2.5, label=c)
    for limit in (-2, 2):
        ax.axhline(limit, color="r", lw=0.5)
    ax.set_xlabel("temperature (C)", fontsize=7)
    ax.set_ylabel("difference (mV)", fontsize=7)
    finish(fig, [ax], os.path.join(out, "model_agreement.png"))

    written = sorted(p for p in os.listdir(out) if re.match(r".*\.png$", p))
    print("plots: wrote " + ", ".join(written))


if __name__ == "__main__":
    main()
