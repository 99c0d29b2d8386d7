bowref loop: loop gain broken at the amplifier's INP, 100 pF on VREF, trim code 16
*-------------------------------------------------------------------------------
* loop.sp  error amplifier loop gain and margins
*-------------------------------------------------------------------------------
* INN = TOPA moves with G as well, because stack A is inside the loop, so the loop
* gain is taken on the difference INP - INN.
.include $ROOT/benches/ac_path.inc
VDD vdd 0 {vdd}
XP vdd 0 vref t ta 0 bowref_acpath
VBRK ta t dc 0 ac 1 $ break at INP
CL vref 0 100p
.nodeset v(xp.g)={vdd-1.3}
.control
op
let vr = v(vref)
echo "loop_vref_op_v = $&vr"
ac dec 40 1 100meg
let lg = -(v(t) - v(xp.topa))/(v(ta) - v(xp.topa))
let lgdb = vdb(lg)
let lgph = 180/pi*cph(lg)
wrdata loop_curve.txt lgdb lgph
meas ac ugf_hz when lgdb=0 fall=1
meas ac ph_ugf find lgph when lgdb=0 fall=1
let pm_deg = 180 + ph_ugf
let dcg = lgdb[0]
echo "loop_dc_gain_db = $&dcg"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
* gain margin
meas ac f180 when lgph=-180 fall=1
meas ac g180 find lgdb at=f180
let gm_db = -g180
echo "gm_db = $&gm_db"
.endc
.end
