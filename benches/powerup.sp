bowref powerup: the test port's latch at random levels through power-up (finding R4)
* VDDL is up first (0..5 us); VDD ramps from 20 to 30 us with EN tied to VDD; TRIM = 16
* on the pins. C7..C0 are held at 0xE5 (OVR 1, SEL 11, TT 00101): a latch woken at
* random that, let through, would set code 5 (VREF 33 mV low) and turn TBUF on.
* Until READY has been high for the set delay the 5 V logic must force OVR = 0 and
* SEL = 00: from VDD good (30 us) to READYD's rise (READY plus the delay), the tap-tree
* code must stay TRIM's (16) and BEN low. pu_forced_errors counts sampled instants
* (every 0.5 us) where it is not; pu_rstn_rise_us is RSTN_L's rise (RSTN_L must be low
* while VDD is absent: pu_rstn_early_v is its highest level from VDDL up, 5 us, to VDD
* up, 30 us; during VDDL's own ramp the test port's cells do not work at all).
.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
VDD vdd 0 pwl(0 0 20u 0 30u {vdd})
VDDL vddl 0 pwl(0 0 5u {vddl})
EC7 c7 0 vddl 0 1
EC6 c6 0 vddl 0 1
EC5 c5 0 vddl 0 1
EC2 c2 0 vddl 0 1
EC0 c0 0 vddl 0 1
XDUT vdd 0 vddl vdd vdd 0 0 0 0 c7 c6 c5 0 0 c2 0 c0 vref tout rstn bowref_analog
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref) v(rstn) v(vdd) v(xdut.xref.xlog.readyd) v(xdut.xref.ben) v(xdut.xref.q4) v(xdut.xref.q3) v(xdut.xref.q2) v(xdut.xref.q1) v(xdut.xref.q0)
tran 0.1u 200u uic
meas tran trst when v(rstn)=0.9 rise=1
meas tran rstearly max v(rstn) from=5u to=30u
meas tran tend when v(xdut.xref.xlog.readyd)=2.5 rise=1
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
