bowref line_step: VREF after a 1 V VDD step in 1 us up and back down, code 16
*-------------------------------------------------------------------------------
* line_step.sp  VREF excursion over a full-range supply step
*-------------------------------------------------------------------------------
* The step spans the whole supply range, 4.5 to 5.5 V and back, at every corner;
* the corner's own supply is not used. The mirror gates ride on G, so any capacitance
* from G to VSS shows here as a dip on the rising edge.
.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
VDD vdd 0 pwl(0 0 10u 4.5 300u 4.5 301u 5.5 600u 5.5 601u 4.5)
VDDL vddl 0 pwl(0 0 10u {vddl})
XDUT vdd 0 vddl vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 vref tout rstn bowref_analog

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref) v(vdd)
tran 0.05u 900u uic
wrdata line_step_curve.txt v(vref) v(vdd)

*---- settled values before each step and at the end ---------------------------
meas tran v0 avg v(vref) from=280u to=300u
meas tran v1 avg v(vref) from=580u to=600u
let line_step_shift_uv = (v1 - v0)*1e6

*---- largest excursion after each edge ----------------------------------------
meas tran a1 max v(vref) from=300u to=600u
meas tran b1 min v(vref) from=300u to=600u
meas tran a2 max v(vref) from=600u to=900u
meas tran b2 min v(vref) from=600u to=900u
let line_step_up_mv = max(abs(a1 - v0), abs(b1 - v0))*1e3
let line_step_down_mv = max(abs(a2 - v1), abs(b2 - v1))*1e3
let line_step_mv = max(line_step_up_mv, line_step_down_mv)
echo "line_step_up_mv = $&line_step_up_mv"
echo "line_step_down_mv = $&line_step_down_mv"
echo "line_step_mv = $&line_step_mv"
echo "line_step_shift_uv = $&line_step_shift_uv"
.endc
.end
