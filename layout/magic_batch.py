#-------------------------------------------------------------------------------
# magic_batch.py  Magic runner and shape helpers of the layout scripts
#-------------------------------------------------------------------------------
import os
import re
import subprocess
import sys


def snap(v):
    return round(v * 200) / 200


def magic(tcl, name, folder, timeout=600):
    """Run a Tcl script in Magic with the kit's rc file, in folder; stop on any error."""
    script = os.path.basename(sys.argv[0])
    rc = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "magic",
                      "sky130A.magicrc")
    if not os.path.isfile(rc):
        sys.exit(f"{script}: no {rc}: set PDK_ROOT to the kit")
    path = os.path.join(folder, name)
    with open(path, "w") as fh:
        fh.write(tcl + "\nquit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, path],
                       cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = path[:-4] + ".log"
    with open(log, "w") as fh:
        fh.write(p.stdout + p.stderr)
    if p.returncode != 0 or re.search(r"^(Error|.*\bfailed\b)", p.stdout + p.stderr, re.M):
        sys.exit(f"{script}: magic failed on {name}; see {log}")


def fresh(folder):
    """An empty work folder: Magic would load a top cell saved there by an earlier run."""
    os.makedirs(folder, exist_ok=True)
    for f in os.listdir(folder):
        os.remove(os.path.join(folder, f))


def read_mag(folder, name, raw=False):
    """Rectangles of a .mag by layer (merged unless raw) and its FIXED_BBOX, in um."""
    shapes, box, layer = {}, None, None
    with open(os.path.join(folder, name + ".mag")) as fh:
        for line in fh:
            if line.startswith("<<"):
                layer = line.strip("<> \n")
            elif line.startswith("rect"):
                shapes.setdefault(layer, []).append([int(v) / 200 for v in line.split()[1:5]])
            elif line.startswith("string FIXED_BBOX"):
                box = [int(v) / 200 for v in line.split()[2:6]]
    return (shapes if raw else {k: merge(v) for k, v in shapes.items()}), box


def merge(rects):
    """Touching or overlapping rectangles joined into their bounding boxes."""
    shapes = []
    for r in rects:
        for s in [s for s in shapes if r[0] <= s[2] and s[0] <= r[2] and r[1] <= s[3] and s[1] <= r[3]]:
            shapes.remove(s)
            r = [min(r[0], s[0]), min(r[1], s[1]), max(r[2], s[2]), max(r[3], s[3])]
        shapes.append(r)
    return shapes
