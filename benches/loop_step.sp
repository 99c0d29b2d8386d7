bowref loop_step: error-amplifier loop, 1 mV step in series with INP, 100 pF on VREF, code 16
*-------------------------------------------------------------------------------
* loop_step.sp  closed-loop step of the error amplifier
*-------------------------------------------------------------------------------
* VREF sits behind MOUT's own pole, outside the loop, so the loop's ringing is read
* on T - TOPA, which settles to minus the step, and on G.
.include $ROOT/benches/ac_path.inc
VDD vdd 0 {vdd}
XP vdd 0 vref t ta g g 0 bowref_acpath
VSTEP ta t pwl(0 0 20u 0 20.01u 1m)
CL vref 0 100p
.nodeset v(g)={vdd-1.3}
.control
save v(t) v(xp.topa) v(g) v(vref)
tran 10n 120u
let e = (v(t) - v(xp.topa))*1e3
meas tran e0 avg e from=15u to=20u
meas tran e1 avg e from=110u to=120u
meas tran emin min e from=20u to=120u
meas tran g0 avg v(g) from=15u to=20u
meas tran g1 avg v(g) from=110u to=120u
meas tran gmax max v(g) from=20u to=120u
meas tran gmin min v(g) from=20u to=120u
let de = e1 - e0
let past = (emin - e1)/de*100
* a response that never passes its final value has no overshoot
let step_overshoot_pct = 0
if past gt 0
  let step_overshoot_pct = past
end
let dg = g1 - g0
let gpk = gmax - g1
if dg lt 0
  let gpk = g1 - gmin
end
let step_g_overshoot_pct = gpk/abs(dg)*100
let step_settled_mv = de
* 1 % of the final value, from the step
let far = abs(e - e1) gt 0.01*abs(de)
let late = far*(time ge 20u)*time
let step_settle_us = (vecmax(late) - 20u)*1e6
echo "step_settled_mv = $&step_settled_mv"
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "step_g_overshoot_pct = $&step_g_overshoot_pct"
echo "step_settle_us = $&step_settle_us"
.endc
.end
