#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tport_run.py  test-port register bench and reset test in Icarus
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/bowref_tport.sv"
TIMEOUT_S = 600

# top module, source, words of its summary line
BENCHES = (
    ("tport_bench", "benches/tport_bench.sv", ("checks", "mismatches")),
    ("tport_reset", "benches/tport_reset.sv", ("checks", "unknown", "nonzero")),
)


class LogError(ValueError):
    pass


def fail(msg):
    sys.exit(f"tport_run.py: {msg}")


# ---- summary line --------------------------------------------------------------

def summary(lines, top, names):
    """Counts of the one line 'top name1 n1 name2 n2 ...' of a bench's log.

    Any line that starts with top but breaks this form is an error, as are a
    missing or repeated line and a bench that checked nothing."""
    found = []
    for line in lines:
        text = line.strip()
        if not text.startswith(top):
            continue
        words = text.split()
        body = words[1:]
        if words[0] != top or len(body) != 2 * len(names) or tuple(body[0::2]) != names:
            raise LogError(f"{top}: garbled summary line '{text}'")
        counts = body[1::2]
        if not all(c.isascii() and c.isdigit() for c in counts):
            raise LogError(f"{top}: garbled summary line '{text}'")
        found.append(dict(zip(names, (int(c) for c in counts))))
    if not found:
        raise LogError(f"{top}: no summary line")
    if len(found) > 1:
        raise LogError(f"{top}: {len(found)} summary lines")
    counts = found[0]
    if counts["checks"] == 0:
        raise LogError(f"{top}: the bench checked nothing")
    return counts


def figures(bench, reset):
    """failures and reset_unknowns. A C bit at 1 after reset is a wrong output,
    not an unknown one, so it counts as a failure."""
    if bench["mismatches"] > bench["checks"]:
        raise LogError("tport_bench: more mismatches than checks")
    if reset["unknown"] + reset["nonzero"] > 8 * reset["checks"]:
        raise LogError("tport_reset: more faulty bits than bits checked")
    return {
        "failures": bench["mismatches"] + reset["nonzero"],
        "reset_unknowns": reset["unknown"],
    }


# ---- Icarus --------------------------------------------------------------------

def run(cmd, work, log):
    try:
        p = subprocess.run(cmd, cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"{cmd[0]} timed out after {TIMEOUT_S} s")
    with open(os.path.join(work, log), "w") as fh:
        fh.write(p.stdout + p.stderr)
    if p.returncode != 0:
        fail(f"{cmd[0]} exit {p.returncode}; see {os.path.join(work, log)}")
    return p.stdout.splitlines()


def main():
    if len(sys.argv) != 1:
        fail("usage: tport_run.py (no arguments; works in $SIGNOFF_DIR or a temporary folder)")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        work = tempfile.mkdtemp(prefix="tport_")
        print(f"tport_run.py: logs in {work}", file=sys.stderr)
    os.makedirs(work, exist_ok=True)

    counts = {}
    for top, source, names in BENCHES:
        image = os.path.join(work, f"{top}.vvp")
        run(["iverilog", "-g2012", "-o", image, "-s", top,
             os.path.join(ROOT, RTL), os.path.join(ROOT, source)], work, f"{top}_build.log")
        lines = run(["vvp", "-n", image], work, f"{top}.log")
        try:
            counts[top] = summary(lines, top, names)
        except LogError as err:
            fail(f"{err}; see {os.path.join(work, top + '.log')}")

    try:
        result = figures(counts["tport_bench"], counts["tport_reset"])
    except LogError as err:
        fail(str(err))
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
