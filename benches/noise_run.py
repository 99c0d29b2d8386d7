#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# noise_run.py  VREF noise, 10 Hz to 10 kHz, from .noise
#-------------------------------------------------------------------------------
# The kit's res_xhigh_po body makes no thermal noise in ngspice, so the linear body
# stands in. A contribution that is not a number (a fully-on NMOS at zero current) is
# listed by name, and is harmless only while the finite ones account for the total.
import cmdbench as cb
import measure

LINES = f"""
.include {cb.ROOT}/benches/ac_path.inc
VDD vdd 0 dc {{vdd}} ac 1
XP vdd 0 vref t t g g 0 bowref_acpath
CL vref 0 100p
.nodeset v(g)={{vdd-1.3}}
.control
op
let vr = v(vref)
echo "noise_vref_op_v = $&vr"
noise v(vref) VDD dec 50 10 10k 1
setplot noise1
wrdata noise_curve.txt onoise_spectrum
setplot noise2
print all
.endc
""".splitlines()


def main():
    log = cb.run("bowref noise: VREF, 10 Hz to 10 kHz", LINES)
    try:
        vref, total, parts = measure.read_noise(log)
        if vref is None or not 1.0 < vref < 1.4:
            cb.fail(f"operating point VREF = {vref}: not the running state")
        summary = measure.noise_summary(total, parts)
    except measure.MeasureError as e:
        cb.fail(str(e))

    print(f"noise_uv = {summary['noise_uv']:.4f}")
    print(f"noise_negative_count = {len(summary['negative'])}")
    print(f"noise_unaccounted_pct = {summary['unaccounted_pct']:.4f}")
    for k in summary["negative"] + summary["unknown"]:
        print(f"contribution not a positive number: {k.lstrip('._')}: {parts[k]}")
    for i, k in enumerate(summary["top"], 1):
        print(f"contributor {i}: {k.lstrip('._')} {parts[k] * 1e6:.3f} uVrms")


if __name__ == "__main__":
    main()
