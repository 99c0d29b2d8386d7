bowref startup: VREF settling from the start of a 10 us VDD ramp, EN tied to VDD
*-------------------------------------------------------------------------------
* startup.sp  VREF settling after a 10 us supply ramp
*-------------------------------------------------------------------------------
* bowref_analog is built here from its two parts, so the start-up block gets its own
* supply probe.
.include $ROOT/spice/bowref_ref.spice
VDD vdd 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
VSU vdd vdd_su 0
* start-up supply probe
XREF vdd 0 vddl vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 run g gc isu en_b vref tout rstn bowref_ref
XSU vdd_su 0 g gc isu en_b run bowref_startup

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref) i(VSU) v(run)
tran 0.1u 200u uic
meas tran vf avg v(vref) from=190u to=200u
wrdata startup_curve.txt v(vref)
let dev = abs(v(vref) - vf)/vf
meas tran tset when dev=0.01 cross=last
meas tran isu avg i(VSU) from=190u to=200u
meas tran vpk max v(vref)
let settle_us = tset*1e6
let startup_ua = isu*1e6
echo "settle_us = $&settle_us"
echo "startup_ua = $&startup_ua"
echo "vref_peak_v = $&vpk"
echo "startup_vref_final_v = $&vf"
.endc
.end
