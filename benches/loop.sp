bowref loop: error-amplifier loop gain at G by double injection, 100 pF on VREF, code 16
*-------------------------------------------------------------------------------
* loop.sp  error amplifier loop gain and margins
*-------------------------------------------------------------------------------
* Every path of the loop passes G, from the amplifier's output (Cc, keeper and clamp
* stay with it) to the mirror gates and the start-up pull, so the loop is broken
* there. Neither side's impedance is far above the other's, so a voltage and a current
* injection at the break are combined (Middlebrook's double injection).
.include $ROOT/benches/ac_path.inc
VDD vdd 0 {vdd}
XP vdd 0 vref t t ga g 0 bowref_acpath
VINJ g ga dc 0 ac 1
IINJ 0 g dc 0 ac 0
CL vref 0 100p
.nodeset v(g)={vdd-1.3}
.control
op
let vr = v(vref)
echo "loop_vref_op_v = $&vr"

*---- voltage injection: Tv = -v(ga)/v(g) --------------------------------------
ac dec 40 1 100meg
let tv = -v(ga)/v(g)

*---- current injection: Ti = -i(amp side)/i(load side) ------------------------
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 100meg
let iamp = -i(vinj)
let ti = -iamp/(1 + iamp)

*---- combined -----------------------------------------------------------------
let lg = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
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
meas ac f180 when lgph=-180 fall=1
meas ac g180 find lgdb at=f180
let gm_db = -g180
echo "f180_hz = $&f180"
echo "gm_db = $&gm_db"
.endc
.end
