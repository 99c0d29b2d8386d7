#-------------------------------------------------------------------------------
# cmdbench.py  deck writer and ngspice runner of the command benches
#-------------------------------------------------------------------------------
# The kit's pnp and res_xhigh_po are renamed to local copies in the cells' netlist,
# because ngspice gives the kit's resistor body no tc and no noise and the kit's pnp
# card ties XTI to IS.
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PNP = r"\bsky130_fd_pr__pnp_05v5_W3p40L3p40\b"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def fail(msg):
    sys.exit(f"{os.path.basename(sys.argv[0])}: {msg}")


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set: run this bench through signoff")
    return v


def body_of(deck_path):
    """A plain bench deck without its title and .end, with $ROOT filled in."""
    with open(deck_path) as fh:
        lines = fh.read().splitlines()
    out = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            break
        out.append(line.replace("$ROOT", ROOT))
    return out


def run(title, lines, linear_res=True, tc=True, timeout=3000, folder=None, kit_pnp=False):
    """Write run.sp in $SIGNOFF_DIR (or its subfolder), run ngspice, return the log's lines.

    tc=False zeroes the linear body's tc1/tc2 (the resistor as ngspice sees the
    kit's, less its voltage coefficient), for comparing the two. kit_pnp=True keeps
    the kit's own pnp card and its mismatch draw (XTI tied to IS)."""
    d = env("SIGNOFF_DIR")
    if folder:
        d = os.path.join(d, folder)
        os.makedirs(d, exist_ok=True)
    deck = [title, f".include {env('SIGNOFF_HEADER')}"]
    with open(env("SIGNOFF_NETLIST")) as fh:
        cells = fh.read()

    # pnp with the documented XTI draw
    if not kit_pnp and re.search(PNP, cells):
        cells = re.sub(PNP, "bowref_pnp_w3p40_mm", cells)
        deck.append(f".include {ROOT}/benches/pnp_mismatch.inc")

    if linear_res:
        # an extracted resistor names its width in the model (res_xhigh_po_1p41 l=...)
        cells = re.sub(r"\bsky130_fd_pr__res_xhigh_po_(\d+)p(\d+)\b", r"sky130_fd_pr__res_xhigh_po w=\1.\2", cells)
        n = len(re.findall(r"\bsky130_fd_pr__res_xhigh_po\b", cells))
        if n == 0:
            fail("no res_xhigh_po in the cells' netlist to make linear")
        cells = re.sub(r"\bsky130_fd_pr__res_xhigh_po\b", "bowref_res_xhigh_po_lin", cells)
        # a drawn width's name (as extracted) carries its w in the name
        cells = re.sub(r"\bsky130_fd_pr__res_xhigh_po_(\d)p(\d\d)\b", r"bowref_res_xhigh_po_lin w=\1.\2", cells)
        inc = f"{ROOT}/benches/res_xhigh_po_linear.inc"
        if not tc:
            with open(inc) as fh:
                text = re.sub(r"tc1 = \{[^}]*\} tc2 = \S+|tc1 = \S+ tc2 = \S+", "tc1 = 0 tc2 = 0", fh.read())
            inc = os.path.join(d, "res_xhigh_po_linear_notc.inc")
            with open(inc, "w") as fh:
                fh.write(text)
        deck.append(f".include {inc}")
    netlist = os.path.join(d, "cells_bench.spice")
    with open(netlist, "w") as fh:
        fh.write(cells)
    deck.append(f".include {netlist}")
    deck += [line if kit_pnp else re.sub(PNP, "bowref_pnp_w3p40_mm", line) for line in lines]
    deck.append(".end")
    with open(os.path.join(d, "run.sp"), "w") as fh:
        fh.write("\n".join(deck) + "\n")
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True,
                           text=True, timeout=timeout, env=dict(os.environ, HOME=d))
    except subprocess.TimeoutExpired:
        fail(f"ngspice timed out after {timeout} s")
    log = p.stdout + p.stderr
    with open(os.path.join(d, "run.log"), "w") as fh:
        fh.write(log)
    if p.returncode != 0:
        fail(f"ngspice exit {p.returncode}; see {d}/run.log")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "timestep too small" in low:
            fail(f"ngspice: {line.strip()}")
    return log.splitlines()
