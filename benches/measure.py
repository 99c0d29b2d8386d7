#-------------------------------------------------------------------------------
# measure.py  figures of the trim, tempco, zero-slope, noise and start-up logs
#-------------------------------------------------------------------------------
import math
import os
import re

TEMPS = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)
TRIM_TEMP = 27
SPAN_C = 165.0
CODES = range(32)
ZEROSLOPE_CODES = range(0, 32, 2)
VREF_MV = 1200.0


class MeasureError(ValueError):
    pass


def number(text, what):
    try:
        x = float(text)
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise MeasureError(f"{what}: {text} is not a finite number")
    return x


def integer(x, what):
    if x != int(x):
        raise MeasureError(f"{what}: {x} is not a whole number")
    return int(x)


def bench_log(argv):
    """Lines of the log named on the command line, or of the run's own run.log."""
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(path) as fh:
        return fh.read().splitlines()


#---- tagged log lines ---------------------------------------------------------

def records(lines, names, lead=None):
    """Numbers of the lines '[lead] name1 x1 name2 x2 ...', in log order.

    A line whose first word is lead (or the first name) but that breaks the form
    is an error, never a skip."""
    start = lead if lead else names[0]
    rows = []
    for line in lines:
        words = line.split()
        if not words or words[0] != start:
            continue
        body = words[1:] if lead else words
        if len(body) != 2 * len(names) or tuple(body[0::2]) != tuple(names):
            raise MeasureError(f"garbled line: '{line.strip()}'")
        rows.append(tuple(number(x, f"'{line.strip()}'") for x in body[1::2]))
    return rows


def keyed(rows, what, keys):
    """{key: the row's other numbers}; every key of keys exactly once, no other."""
    table = {}
    for row in rows:
        key = integer(row[0], what)
        if key not in keys:
            raise MeasureError(f"{what} {key} is not one of the sweep")
        if key in table:
            raise MeasureError(f"{what} {key} appears twice")
        table[key] = row[1:]
    missing = [k for k in keys if k not in table]
    if missing:
        raise MeasureError(f"no line for {what} {missing}")
    return table


#---- box tempco ---------------------------------------------------------------

def read_tempco(lines):
    table = keyed(records(lines, ("temp", "vref_v")), "temperature", TEMPS)
    return {t: v for t, (v,) in table.items()}


def box_tempco(vref):
    """(max - min) / (V(27 C) x 165 C) in ppm/C, and the temperature of the maximum."""
    values = [vref[t] for t in TEMPS]
    if vref[TRIM_TEMP] <= 0:
        raise MeasureError(f"VREF at {TRIM_TEMP} C is {vref[TRIM_TEMP]} V")
    ppm = (max(values) - min(values)) / (vref[TRIM_TEMP] * SPAN_C) * 1e6
    hottest = max(TEMPS, key=lambda t: vref[t])
    return ppm, hottest


#---- trim sweep ---------------------------------------------------------------

def read_trim(lines):
    table = keyed(records(lines, ("code", "vref_mv")), "code", CODES)
    return {k: v for k, (v,) in table.items()}


def trim_figures(vref_mv):
    """Steps, spans and the single-point trim of a 32-code sweep, in mV."""
    steps = [vref_mv[k + 1] - vref_mv[k] for k in CODES[:-1]]
    best = min(CODES, key=lambda k: abs(vref_mv[k] - VREF_MV))
    return {
        "min_step_mv": min(steps),
        "max_step_mv": max(steps),
        "down_mv": vref_mv[16] - vref_mv[0],
        "up_mv": vref_mv[31] - vref_mv[16],
        "trimmed_error_mv": vref_mv[best] - VREF_MV,
        "best_code": best,
    }


#---- zero-slope voltage -------------------------------------------------------

def read_zeroslope(lines):
    rows = records(lines, ("code", "vref27_mv", "tempco_ppm"), lead="zs")
    return sorted(keyed(rows, "code", ZEROSLOPE_CODES).values())


def zero_slope(points):
    """VREF(27 C) of the least tempco, from a parabola through the least point and
    its two neighbours, and that least tempco."""
    points = sorted(points)
    if len({x for x, _ in points}) != len(points):
        raise MeasureError("two codes give the same VREF")
    i = min(range(len(points)), key=lambda j: points[j][1])
    if i in (0, len(points) - 1):
        raise MeasureError(f"least tempco at the sweep's end (VREF {points[i][0]} mV)")
    (x0, y0), (x1, y1), (x2, y2) = points[i - 1], points[i], points[i + 1]
    den = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / den
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / den
    vertex = -b / (2 * a) if a > 0 else x1
    return vertex, y1


#---- noise summary ------------------------------------------------------------

NOISE_LINE = re.compile(r"\s*onoise_total(\S*)\s*=\s*(\S+)\s*$")
VREF_LINE = re.compile(r"noise_vref_op_v = (\S+)$")


def read_noise(lines):
    """VREF at the operating point, the total and the named contributions (V rms).

    ngspice prints a device that it cannot evaluate as nan or -nan; that is kept
    as nan. Any other word in place of a number is an error."""
    vref = None
    total = None
    parts = {}
    for line in lines:
        if line.lstrip().startswith("onoise_total"):
            m = NOISE_LINE.match(line)
            if not m:
                raise MeasureError(f"garbled line: '{line.strip()}'")
            name, text = m.groups()
            if text.lower().lstrip("+-") == "nan":
                x = float("nan")
            else:
                x = number(text, f"'{line.strip()}'")
            if name == "":
                if total is not None:
                    raise MeasureError("two onoise_total lines")
                total = x
            elif name in parts:
                raise MeasureError(f"onoise_total{name} appears twice")
            else:
                parts[name] = x
        elif line.startswith("noise_vref_op_v"):
            m = VREF_LINE.match(line)
            if not m or vref is not None:
                raise MeasureError(f"garbled or repeated line: '{line.strip()}'")
            vref = number(m.group(1), "noise_vref_op_v")
    return vref, total, parts


def noise_summary(total, parts):
    """Figures of a noise log: a device's total is a key that others extend with
    '.part' (MOS) or '_part' (resistors, pnps)."""
    if total is None:
        raise MeasureError("no onoise_total in the log")
    if not math.isfinite(total) or total <= 0:
        raise MeasureError(f"total noise is {total}")
    devices = [k for k in parts
               if any(o.startswith(k + ".") or o.startswith(k + "_") for o in parts if o != k)]
    if not devices:
        raise MeasureError("no per-device noise contributions in the log")
    negative = [k for k in devices if parts[k] < 0]
    unknown = [k for k in devices if parts[k] != parts[k]]
    finite = [k for k in devices if parts[k] == parts[k] and parts[k] >= 0]
    rss = math.sqrt(sum(parts[k] ** 2 for k in finite))
    return {
        "noise_uv": total * 1e6,
        "negative": negative,
        "unknown": unknown,
        "unaccounted_pct": abs(total - rss) / total * 100,
        "top": sorted(finite, key=lambda k: -parts[k])[:5],
    }


#---- mismatch samples ---------------------------------------------------------

SAMPLE_WHERE = re.compile(r".* sample (\d+)$")


def read_samples(lines, row):
    """{sample: value} of one row in a sign-off run's values.csv."""
    header = lines[0].split(",") if lines else []
    if header[:3] != ["row", "where", "value"]:
        raise MeasureError("values.csv has no 'row,where,value' header")
    samples = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) < 3:
            raise MeasureError(f"garbled line: '{line.strip()}'")
        if fields[0] != row:
            continue
        m = SAMPLE_WHERE.match(fields[1])
        if not m:
            continue
        n = int(m.group(1))
        if n in samples:
            raise MeasureError(f"sample {n} appears twice")
        samples[n] = number(fields[2], f"'{line.strip()}'")
    if len(samples) < 2:
        raise MeasureError(f"fewer than two samples of row {row}")
    return samples


SAMPLE_FOLDER = re.compile(r".*_sample_(\d+)$")


def read_sample_logs(folder, figure):
    """{sample: value} of one printed figure ('figure = x', once a log) in the
    command.log of each sample's run folder under a bench's folder."""
    samples = {}
    for name in sorted(os.listdir(folder)):
        m = SAMPLE_FOLDER.match(name)
        if not m:
            continue
        path = os.path.join(folder, name, "command.log")
        if not os.path.isfile(path):
            raise MeasureError(f"{name} has no command.log")
        with open(path) as fh:
            found = [line.split("=", 1)[1].strip() for line in fh
                     if line.split("=", 1)[0].strip() == figure and "=" in line]
        if len(found) != 1:
            raise MeasureError(f"{name}: {len(found)} lines of {figure}, not one")
        samples[int(m.group(1))] = number(found[0], f"{name}: {figure}")
    if len(samples) < 2:
        raise MeasureError(f"fewer than two sample folders of {figure} in {folder}")
    return samples


def sample_summary(samples, limit):
    """Count, mean, sigma (n - 1), the greatest value and its sample, and how
    many samples exceed the limit."""
    values = list(samples.values())
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in values) / (n - 1))
    worst = max(samples, key=lambda k: samples[k])
    return {
        "count": n,
        "mean": mean,
        "sigma": sigma,
        "worst": samples[worst],
        "worst_sample": worst,
        "over": sum(1 for x in values if x > limit),
    }


#---- start-up from a supply ramp ----------------------------------------------

ZERO_STATE_SHARE = 0.01
SETTLE_FROM_S = 1e-3


def read_waveform(lines, count):
    """(time, [vector, ...]) of an ngspice wrdata file of count vectors, each line
    'time v1 time v2 ...', every time column equal and times rising."""
    time, vectors = [], [[] for _ in range(count)]
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise MeasureError(f"garbled waveform line: '{line.strip()}'")
        x = [number(w, f"'{line.strip()}'") for w in words]
        if any(x[2 * i] != x[0] for i in range(count)):
            raise MeasureError(f"time columns differ: '{line.strip()}'")
        if time and x[0] < time[-1]:
            raise MeasureError(f"time falls at '{line.strip()}'")
        time.append(x[0])
        for i in range(count):
            vectors[i].append(x[2 * i + 1])
    if len(time) < 2:
        raise MeasureError("waveform has fewer than two points")
    return time, vectors


def first_crossing(time, values, level):
    """Time at which values first reach level (interpolated), or None."""
    if values[0] >= level:
        return time[0]
    for i in range(1, len(time)):
        if values[i - 1] < level <= values[i]:
            f = (level - values[i - 1]) / (values[i] - values[i - 1])
            return time[i - 1] + f * (time[i] - time[i - 1])
    return None


def at_time(time, values, t):
    for i in range(1, len(time)):
        if time[i] >= t:
            if time[i] == time[i - 1]:
                return values[i]
            f = (t - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + f * (values[i] - values[i - 1])
    raise MeasureError(f"time {t} is past the run's end")


def ramp_start(time, vdd, pull, isu, vref, ramp_end, vref_run, isu_run):
    """Start-up figures of one supply ramp (or a steady supply, ramp_end 0).

    pull_share: the pull gate's voltage as a share of VDD at the moment ISU first
    reaches 1 % of its running value (the core leaving the zero-current state), or at
    the run's end if it never does. settle_pct: largest |VREF - vref_run| / vref_run,
    in %, from 1 ms after the ramp to the run's end. leave_vdd: VDD at that moment,
    or None."""
    if not (vref_run > 0 and isu_run > 0):
        raise MeasureError(f"running values VREF {vref_run} V, ISU {isu_run} A are not positive")
    if not len(time) == len(vdd) == len(pull) == len(isu) == len(vref):
        raise MeasureError("vectors of unequal length")
    leave = first_crossing(time, isu, ZERO_STATE_SHARE * isu_run)
    t = leave if leave is not None else time[-1]
    supply = at_time(time, vdd, t)
    if supply <= 0.5:
        raise MeasureError(f"VDD is {supply:.3g} V when the core leaves the zero-current state")
    pull_share = at_time(time, pull, t) / supply
    start = ramp_end + SETTLE_FROM_S
    window = [v for x, v in zip(time, vref) if x >= start]
    if time[-1] < start or not window:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before {start:.4g} s")
    settle_pct = max(abs(v - vref_run) for v in window) / vref_run * 100
    return {
        "pull_share": pull_share,
        "settle_pct": settle_pct,
        "leave_vdd": supply if leave is not None else None,
    }
