#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py  test port through the stock flow, then slack
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from flow_reports import FlowReportError, read_figures, result_lines, route_violations  # noqa: E402

CONFIG = os.path.join(HERE, "config.mk")
SDC = os.path.join(HERE, "constraint.sdc")
TIMING_TCL = os.path.join(HERE, "corner_timing.tcl")
STAGE = ("sky130hd", "bowref_tport", "base")


def fail(message):
    print(f"run_flow.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path):
    if not os.path.isfile(path):
        return None
    with open(path) as fh:
        return fh.read()


def run_logged(command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        fail(f"{command[0]} exited {result.returncode}; see {log_path}")


def flow_variable(flow_home, work, name):
    result = subprocess.run(
        ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"print-{name}"],
        capture_output=True, text=True)
    prefix = f"{name}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        fail(f"cannot read {name} from the flow")
    value = lines[0][len(prefix):].split()
    if len(value) != 1 or not os.path.isfile(value[0]):
        fail(f"{name} is not one file: {lines[0]}")
    return value[0]


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME does not hold the flow")
    if shutil.which("openroad") is None:
        fail("openroad not found")

    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tport_flow")
    work = os.path.abspath(work)
    orfs = os.path.join(work, "orfs")
    if os.path.exists(orfs):
        shutil.rmtree(orfs)
    os.makedirs(orfs)

    # ---- flow
    run_logged(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}",
                "NUM_CORES=2", "finish"], os.path.join(work, "flow.log"))

    results = os.path.join(orfs, "results", *STAGE)
    logs = os.path.join(orfs, "logs", *STAGE)
    reports = os.path.join(orfs, "reports", *STAGE)
    odb = os.path.join(results, "6_final.odb")
    if not os.path.isfile(odb):
        fail(f"no final database {odb}")

    try:
        violations = route_violations(read_text(os.path.join(logs, "5_2_route.json")),
                                      read_text(os.path.join(reports, "5_route_drc.rpt")))
    except FlowReportError as err:
        fail(str(err))

    # ---- one corner a session, 5% derate
    rcx = flow_variable(flow_home, orfs, "RCX_RULES")
    slack = {}
    for corner in ("slow", "fast"):
        report = os.path.join(work, f"timing_{corner}.txt")
        if os.path.exists(report):
            os.remove(report)
        env = dict(os.environ,
                   TPORT_LIB=flow_variable(flow_home, orfs, f"{corner.upper()}_LIB_FILES"),
                   TPORT_ODB=odb, TPORT_SDC=SDC, TPORT_RCX=rcx, TPORT_REPORT=report)
        run_logged(["openroad", "-no_init", "-no_splash", "-exit", TIMING_TCL],
                   os.path.join(work, f"timing_{corner}.log"), env)
        try:
            figures = read_figures(read_text(report),
                                   ["constraints_clean", "setup_slack_ns", "hold_slack_ns"])
        except FlowReportError as err:
            fail(f"{corner}: {err}")
        if figures["constraints_clean"] != 1:
            fail(f"{corner}: check_setup found unconstrained paths; see timing_{corner}.log")
        slack[corner] = figures

    print("\n".join(result_lines(violations, slack)))


if __name__ == "__main__":
    main()
