bowref tbuf_loop: test buffer loop gain at its feedback sense, double injection
*-------------------------------------------------------------------------------
* tbuf_loop.sp  test buffer phase and gain margin, each selection
*-------------------------------------------------------------------------------
* The inputs are the running core's own nodes, so each sits at its level for the
* corner. Two AC runs at the same break, a voltage and a current injection, give
* the loop gain by Middlebrook's formula, T = (Tv Ti - 1)/(Tv + Ti + 2); the margins
* of Tv alone are printed beside it.

.param sel = 0
.param ben = 1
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
EBEN  ben 0 vdd 0 {ben}

*---- buffer, loop broken, tester load -----------------------------------------
VTB   vdd vdd_tb 0
XTBUF vdd_tb 0 vbe topa topb tout tsense s2 s1 s0 sb2 sb1 sb0 ben g gc bowref_tbuf
VBRK  tsense tout dc 0 ac 1 $ break at the gates
IINJ  0 tsense dc 0 ac 0
RT    tout tl 1k
CT    tl 0 100p

* Newton fails on the unselected tails, which only leakage holds. 1 TOhm from every
* node fixes them and moves nothing else (5 pA at 5 V).
.option rshunt=1e12
.nodeset v(g)={vdd-1.3}

.control
* buffer off (SEL = 00): its followers still run from G
alterparam sel = 3
alterparam ben = 0
reset
op
let vr = v(vref)
let tbuf_ioff_ua = i(vtb)*1e6
if abs(vr - 1.2) gt 0.1
  echo "error: the reference is not running with the buffer off"
else
  echo "tbuf_ioff_ua = $&tbuf_ioff_ua"
end
destroy all
alterparam ben = 1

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
  * voltage injection
  alter vbrk acmag = 1
  alter iinj acmag = 0
  ac dec 40 1 30g
  let tv = -v(tout)/v(tsense)
  set pv = $curplot
  * current injection: iy into TOUT's side, the rest into the gates
  alter vbrk acmag = 0
  alter iinj acmag = 1
  ac dec 40 1 30g
  let iy = i(vbrk)
  let ti = iy/(1 - iy)
  let tv = {$pv}.tv
  let lg = (tv*ti - 1)/(tv + ti + 2)
  let lgdb = vdb(lg)
  let lgph = 180/pi*cph(lg)
  meas ac ugf when lgdb=0 fall=1
  meas ac phu find lgph when lgdb=0 fall=1
  let pm = 180 + phu
  let dcg = lgdb[0]
  * the gates' impedance over TOUT's, where a single source is right only if large
  let zx = v(tsense)/(1 - iy)
  let zy = (tv + 1)/(iy/v(tsense) + 1/zx)
  let zr = mag(zx/zy)
  meas ac zr_ugf find zr at=ugf
  * The gain is not monotonic above 1 GHz, so the sweep runs on until the phase
  * crosses -180 deg; without a crossing there is no gain margin to print.
  let f180 = 0
  let g180 = 0
  let zr_180 = 0
  if vecmin(lgph) lt -180
    meas ac f180 when lgph=-180 fall=1
    meas ac g180 find lgdb at=f180
    meas ac zr_180 find zr at=f180
  else
    echo "error: the loop phase of $name stays above -180 deg to 30 GHz"
    set ok = 0
  end
  let gmd = -g180
  * the single source's own reading
  let tvdb = vdb(tv)
  let tvph = 180/pi*cph(tv)
  meas ac ugfv when tvdb=0 fall=1
  meas ac phuv find tvph when tvdb=0 fall=1
  let f180v = 0
  let g180v = 0
  set gv = 0
  if vecmin(tvph) lt -180
    meas ac f180v when tvph=-180 fall=1
    meas ac g180v find tvdb at=f180v
    set gv = 1
  end
  let pmv = 180 + phuv
  let gmv = -g180v
  let fhi = 10*ugfv
  meas ac tvhi max tvdb from=$&fhi to=30e9
  echo "selection $name: DC loop gain $&dcg dB"
  echo "selection $name: gates over TOUT impedance $&zr_ugf at crossover, $&zr_180 at -180 deg"
  echo "selection $name: single source pm $&pmv deg, gm $&gmv dB, crossover $&ugfv Hz, -180 deg at $&f180v Hz"
  echo "selection $name: single source gain up to $&tvhi dB above ten times the crossover"
  echo "selection $name: double injection -180 deg at $&f180 Hz"
  if $ok eq 1
    echo "pm_deg = $&pm"
    echo "gm_db = $&gmd"
    echo "ugf_hz = $&ugf"
    echo "tbuf_pm_{$name}_deg = $&pm"
    echo "pm_single_deg = $&pmv"
    if $gv eq 1
      echo "gm_single_db = $&gmv"
    end
  end
  destroy all
  let k = k + 1
end
.endc
.end
