#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# startup_ramp.py  start-up from slow supply ramps and a steady supply
#-------------------------------------------------------------------------------
# The ramp time comes from the row (tramp, in s). Zero means VDD steady from the
# zero-current state: G and GC at VDD, stack tops and VREF at 0 V, every other node
# at its DC solution. The running values come from a 10 us ramp at the same corner.
import os

import cmdbench as cb
import measure

PULL = "v(xsu.pg)"

REFERENCE = f"""
.include {cb.ROOT}/spice/bowref_ref.spice
REN vdd en 1k
VISU isu_c isu 0
XREF vdd 0 vddl en vdd 0 0 0 0 0 0 0 0 0 0 0 0 run g gc isu_c en_b vref tout rstn bowref_ref
XSU vdd 0 g gc isu en_b run bowref_startup

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
"""

RUNNING = """
VDD vdd 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
.control
save v(vref) i(VISU)
tran 0.1u 300u uic
meas tran vrun avg v(vref) from=250u to=300u
meas tran irun avg i(VISU) from=250u to=300u
echo "ramp_running vref_v $&vrun isu_a $&irun"
.endc
"""

RAMP = """
VDD vdd 0 pwl(0 0 {{tramp}} {{vdd}})
VDDL vddl 0 pwl(0 0 {{tramp}} {{vddl}})
.control
save v(vdd) {pull} i(VISU) v(vref)
tran {tmax:.6g} {tstop:.6g} 0 {tmax:.6g} uic
wrdata ramp_wave.txt v(vdd) {pull} i(VISU) v(vref)
.endc
"""

STEADY = """
VDD vdd 0 {{vdd}}
VDDL vddl 0 {{vddl}}
.ic v(g)={{vdd}} v(gc)={{vdd}} v(xref.topa)=0 v(xref.topb)=0 v(vref)=0
.control
save v(vdd) {pull} i(VISU) v(vref)
tran 1u {tstop:.6g} 0 1u
wrdata ramp_wave.txt v(vdd) {pull} i(VISU) v(vref)
.endc
"""


def main():
    try:
        tramp = float(cb.env("SIGNOFF_TRAMP"))
    except ValueError:
        cb.fail(f"tramp '{os.environ['SIGNOFF_TRAMP']}' is not a number of seconds")
    if tramp < 0:
        cb.fail(f"tramp {tramp} s is negative")

    log = cb.run("bowref startup_ramp: running values after a 10 us ramp",
                 (REFERENCE + RUNNING).splitlines(), folder="running")
    tstop = tramp + 2e-3
    if tramp > 0:
        case = RAMP.format(pull=PULL, tmax=max(tramp / 2000, 1e-6), tstop=tstop)
    else:
        case = STEADY.format(pull=PULL, tstop=tstop)
    # a 1 s ramp takes hours at ss_cold and ff_hot, 125 C (Design failures, item 86)
    cb.run(f"bowref startup_ramp: supply ramp of {tramp:g} s", (REFERENCE + case).splitlines(),
           folder="ramp", timeout=int(3000 + 18000 * tramp))

    try:
        rows = measure.records(log, ["vref_v", "isu_a"], lead="ramp_running")
        if len(rows) != 1:
            raise measure.MeasureError(f"{len(rows)} lines of running values, not one")
        vref_run, isu_run = rows[0]
        with open(os.path.join(cb.env("SIGNOFF_DIR"), "ramp", "ramp_wave.txt")) as fh:
            time, (vdd, pull, isu, vref) = measure.read_waveform(fh.read().splitlines(), 4)
        f = measure.ramp_start(time, vdd, pull, isu, vref, tramp, vref_run, isu_run)
    except (OSError, measure.MeasureError) as e:
        cb.fail(str(e))

    print(f"ramp_vref_run_v = {vref_run:.5f}")
    print(f"ramp_pull_share = {f['pull_share']:.4f}")
    print(f"ramp_settle_pct = {f['settle_pct']:.4f}")
    print(f"ramp_vref_peak_v = {max(vref):.4f}")
    if f["leave_vdd"] is not None:
        print(f"ramp_leave_vdd_v = {f['leave_vdd']:.4f}")
    else:
        print("the core never left the zero-current state in this run")


if __name__ == "__main__":
    main()
