bowref zeroslope: the bracket's zero-slope voltage, from a code sweep (finding R1)
*-------------------------------------------------------------------------------
* zeroslope.sp  VREF(T) over the even trim codes, DC
*-------------------------------------------------------------------------------
* A DC sweep leaves latches undecided, so the logic and level shifters are left out
* and the tree's gates are driven from the code.
.param tcode=16
.param b4 = {floor(tcode/16) - 2*floor(tcode/32)}
.param b3 = {floor(tcode/8) - 2*floor(tcode/16)}
.param b2 = {floor(tcode/4) - 2*floor(tcode/8)}
.param b1 = {floor(tcode/2) - 2*floor(tcode/4)}
.param b0 = {floor(tcode) - 2*floor(tcode/2)}
VDD vdd 0 {vdd}
XCORE vdd 0 g gc topa topb xb vbe vref qce ibn isu 0 bowref_core
XAMP vdd 0 t topa g ibn 0 bowref_amp

* tree gates
ET4 q4 0 vol='b4*v(vdd)'
ET3 q3 0 vol='b3*v(vdd)'
ET2 q2 0 vol='b2*v(vdd)'
ET1 q1 0 vol='b1*v(vdd)'
ET0 q0 0 vol='b0*v(vdd)'
EB4 qb4 0 vol='(1-b4)*v(vdd)'
EB3 qb3 0 vol='(1-b3)*v(vdd)'
EB2 qb2 0 vol='(1-b2)*v(vdd)'
EB1 qb1 0 vol='(1-b1)*v(vdd)'
EB0 qb0 0 vol='(1-b0)*v(vdd)'
XTRIM xb topb t vref qce q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0 vdd 0 bowref_trim
XSU vdd 0 g gc isu 0 run bowref_startup
CL vref 0 100p

*---- starting point -----------------------------------------------------------
* Far from its nodesets Newton fails and gmin stepping takes seconds a point, so the
* sweep runs in segments with the nodesets moved to each segment's temperature tn.
.param tn=27
.param dt={tn-27}
.nodeset v(topa)={2.94-0.0063*dt}      v(t)={2.94-0.0063*dt}
+        v(xb)={2.98-0.0062*dt}        v(topb)={2.605-0.0075*dt}
+        v(g)={vdd-1.26+0.0005*dt}     v(gc)={vdd-1.87-0.0028*dt}
+        v(xamp.x)={vdd-1.18+0.0006*dt}  v(xamp.nd)={vdd-1.256+0.0004*dt}
+        v(xamp.tail)={1.67-0.0042*dt} v(qce)={0.715-0.0016*dt}
+        v(vref)=1.2
* The default reltol leaves VREF a few tenths of a mV off between points.
.option reltol=1e-6
.control
* Results go in shell variables because a vector lives only in its analysis's plot.
let k = 0
while k < 32
  alterparam tcode = $&k
  alterparam tn = 27
  reset
  dc temp 27 27 1
  let v27 = v(vref)
  set v27s = "$&v27"
  set vmaxs = "$&v27"
  set vmins = "$&v27"
  destroy
  let n = 0
  while n < 3
    let tnn = -32
    let tfrom = -40
    let tto = -25
    if n eq 1
      let tnn = -2
      let tfrom = -10
      let tto = 5
    end
    if n eq 2
      let tnn = 40
      let tfrom = 20
      let tto = 125
    end
    alterparam tn = $&tnn
    reset
    dc temp $&tfrom $&tto 15
    let hi = vecmax(v(vref))
    let lo = vecmin(v(vref))
    if hi gt $vmaxs
      set vmaxs = "$&hi"
    end
    if lo lt $vmins
      set vmins = "$&lo"
    end
    destroy
    let n = n + 1
  end
  let tc = ($vmaxs - $vmins)/($v27s*165)*1e6
  let vmv = $v27s*1000
  echo "zs code $&k vref27_mv $&vmv tempco_ppm $&tc"
  let k = k + 2
end
.endc
.end
