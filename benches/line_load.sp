bowref line_load: VREF after fast VDD steps both ways and a 100 nA load step, code 16
*-------------------------------------------------------------------------------
* line_load.sp  line and load transients of VREF
*-------------------------------------------------------------------------------
* VDD steps 0.5 V into the supply range and back (tt and ss_cold up, ff_hot down)
* with 100 ns edges; then 100 nA is drawn from VREF, which moves it by about
* R2 x 100 nA.
.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
.param dv = {vdd > 5.25 ? -0.5 : 0.5}
VDD vdd 0 pwl(0 0 10u {vdd} 200u {vdd} 200.1u {vdd+dv} 400u {vdd+dv} 400.1u {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
XDUT vdd 0 vddl vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 vref tout rstn bowref_analog
ILOAD vref 0 pwl(0 0 600u 0 600.1u 100n)

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref) v(vdd)
tran 0.1u 800u uic
wrdata line_load_curve.txt v(vref) v(vdd)
meas tran v0 avg v(vref) from=190u to=200u
meas tran v1 avg v(vref) from=390u to=400u
meas tran v2 avg v(vref) from=590u to=600u
meas tran v3 avg v(vref) from=790u to=800u

*---- line: peak excursion and settled shift of each step ----------------------
meas tran a1 max v(vref) from=200u to=400u
meas tran b1 min v(vref) from=200u to=400u
meas tran a2 max v(vref) from=400u to=600u
meas tran b2 min v(vref) from=400u to=600u
let p1 = max(abs(a1 - v0), abs(b1 - v0))
let p2 = max(abs(a2 - v1), abs(b2 - v1))
let line_peak_mv = max(p1, p2)*1e3
let line_shift_uv = (v1 - v0)*1e6
let line_dc_db = -20*log10(abs(v1 - v0)/0.5 + 1e-12)
* 1 mV band around each settled value
let far1 = (abs(v(vref) - v1) gt 1m)*(time ge 200u)*(time le 400u)*time
let far2 = (abs(v(vref) - v2) gt 1m)*(time ge 400u)*(time le 600u)*time
let line_settle_us = max(vecmax(far1) - 200u, vecmax(far2) - 400u)*1e6

*---- load ---------------------------------------------------------------------
let load_shift_mv = (v2 - v3)*1e3
let load_ohm = (v2 - v3)/100n
let far3 = (abs(v(vref) - v3) gt 0.01*abs(v2 - v3))*(time ge 600u)*time
let load_settle_us = (vecmax(far3) - 600u)*1e6
echo "line_peak_mv = $&line_peak_mv"
echo "line_shift_uv = $&line_shift_uv"
echo "line_settle_us = $&line_settle_us"
echo "load_shift_mv = $&load_shift_mv"
echo "load_ohm = $&load_ohm"
echo "load_settle_us = $&load_settle_us"
.endc
.end
