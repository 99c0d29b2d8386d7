bowref powerup: the test port's latch at random levels through power-up (finding R4)
*-------------------------------------------------------------------------------
* powerup.sp  latch held at 0xE5 through power-up
*-------------------------------------------------------------------------------
* The test port's cells do not work during VDDL's own ramp, so RSTN_L is judged only
* from 5 us on.
.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
* VDDL first, VDD 20-30 us
VDD vdd 0 pwl(0 0 20u 0 30u {vdd})
VDDL vddl 0 pwl(0 0 5u {vddl})
* latch 0xE5: OVR, SEL 11, code 5
EC7 c7 0 vddl 0 1
EC6 c6 0 vddl 0 1
EC5 c5 0 vddl 0 1
EC2 c2 0 vddl 0 1
EC0 c0 0 vddl 0 1
XDUT vdd 0 vddl vdd vdd 0 0 0 0 c7 c6 c5 0 0 c2 0 c0 vref tout rstn bowref_analog

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref) v(rstn) v(vdd) v(xdut.xref.xlog.readyd) v(xdut.xref.ben) v(xdut.xref.q4) v(xdut.xref.q3) v(xdut.xref.q2) v(xdut.xref.q1) v(xdut.xref.q0)
tran 0.1u 200u uic
meas tran trst when v(rstn)=0.9 rise=1
meas tran rstearly max v(rstn) from=5u to=30u
meas tran tend when v(xdut.xref.xlog.readyd)=2.5 rise=1
* code not 16 or BEN high before READYD, every 0.5 us
let hv = v(vdd)/2
let bad = (v(xdut.xref.ben) gt hv) + (v(xdut.xref.q4) lt hv) + (v(xdut.xref.q3) gt hv) + (v(xdut.xref.q2) gt hv) + (v(xdut.xref.q1) gt hv) + (v(xdut.xref.q0) gt hv)
let n = 0
let t = 30e-6
while t < tend
  meas tran b find bad at=$&t
  if b > 0
    let n = n + 1
  end
  let t = t + 0.5e-6
end
let pu_rstn_rise_us = trst*1e6
echo "pu_forced_errors = $&n"
echo "pu_rstn_rise_us = $&pu_rstn_rise_us"
echo "pu_rstn_early_v = $&rstearly"
meas tran vfin avg v(vref) from=190u to=200u
echo "pu_vref_final_v = $&vfin"
.endc
.end
