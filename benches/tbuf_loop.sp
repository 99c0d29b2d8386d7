bowref tbuf_loop: test buffer loop gain, broken at its feedback sense
*-------------------------------------------------------------------------------
* tbuf_loop.sp  test buffer phase margin, each selection
*-------------------------------------------------------------------------------
* The inputs are the running core's own nodes, so each sits at its level for the
* corner.

.param sel = 0
.param on_vbe  = {sel == 0 ? 1 : 0}
.param on_topa = {sel == 1 ? 1 : 0}
.param on_topb = {sel == 2 ? 1 : 0}

*---- reference, code 16 -------------------------------------------------------
VDD   vdd 0 {vdd}
XCORE vdd 0 g gc topa topb xb vbe vref qce ibn isu 0 bowref_core
XAMP  vdd 0 t topa g ibn 0 bowref_amp
XTRIM xb topb t vref qce vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 bowref_trim
XSU   vdd 0 g gc isu 0 run bowref_startup
VCL   vref vref_load 0
CL    vref_load 0 100p

*---- selects, as the 5 V logic drives them ------------------------------------
ES0   s0  0 vdd 0 {on_vbe}
ES1   s1  0 vdd 0 {on_topa}
ES2   s2  0 vdd 0 {on_topb}
ESB0  sb0 0 vdd 0 {1 - on_vbe}
ESB1  sb1 0 vdd 0 {1 - on_topa}
ESB2  sb2 0 vdd 0 {1 - on_topb}
EBEN  ben 0 vdd 0 1

*---- buffer, loop broken, tester load -----------------------------------------
XTBUF vdd 0 vbe topa topb tout tsense s2 s1 s0 sb2 sb1 sb0 ben bowref_tbuf
VBRK  tsense tout dc 0 ac 1 $ break at the gates
RT    tout tl 1k
CT    tl 0 100p

* Newton fails on the unselected tails, which only leakage holds. 1 TOhm from every
* node fixes them and moves nothing else (5 pA at 5 V).
.option rshunt=1e12
.nodeset v(g)={vdd-1.3}

.control
let k = 0
foreach name vbe topa topb
  alterparam sel = $&k
  reset
  op
  let vin = v($name)
  let vo = v(tout)
  let vr = v(vref)
  let iload = abs(v(tl) - v(tout))/1k + abs(i(vcl))
  echo "selection $name: input $&vin V, TOUT $&vo V, VREF $&vr V, load capacitors $&iload A"
  * A failed operating point falls back to an unsettled transient one, whose load
  * capacitors still carry current.
  set ok = 1
  if iload gt 1e-9
    echo "error: no DC operating point with $name selected"
    set ok = 0
  end
  if abs(vo - vin) gt 5e-3
    echo "error: TOUT does not follow $name"
    set ok = 0
  end
  if abs(vr - 1.2) gt 0.1
    echo "error: the reference is not running"
    set ok = 0
  end
  ac dec 40 1 1g
  let lg = -v(tout)/v(tsense)
  let lgdb = vdb(lg)
  let lgph = 180/pi*cph(lg)
  meas ac ugf when lgdb=0 fall=1
  meas ac phu find lgph when lgdb=0 fall=1
  meas ac f180 when lgph=-180 fall=1
  meas ac g180 find lgdb at=f180
  let pm = 180 + phu
  let gmd = -g180
  let dcg = lgdb[0]
  echo "selection $name: DC loop gain $&dcg dB"
  if $ok eq 1
    echo "pm_deg = $&pm"
    echo "gm_db = $&gmd"
    echo "ugf_hz = $&ugf"
    echo "tbuf_pm_{$name}_deg = $&pm"
  end
  destroy all
  let k = k + 1
end
.endc
.end
