bowref enpulse: EN low for 2 us after settling, then the restart (finding R6)
*-------------------------------------------------------------------------------
* enpulse.sp  restart after an EN pulse
*-------------------------------------------------------------------------------
.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
VDD vdd 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
* EN low 150-152 us
VENP enp 0 pwl(0 1 150u 1 150.05u 0 152u 0 152.05u 1)
EEN en 0 vol='v(vdd)*v(enp)'
XDUT vdd 0 vddl en vdd 0 0 0 0 0 0 0 0 0 0 0 0 vref tout rstn bowref_analog

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref) v(en)
tran 0.1u 400u uic
meas tran vf avg v(vref) from=390u to=400u
* VREF at the pulse end, far below 1.2 V only if the reference went off
meas tran vlow find v(vref) at=152u
let dev = abs(v(vref) - vf)/vf
meas tran tset when dev=0.01 cross=last
let en_restart_us = tset*1e6 - 152
echo "en_vref_low_v = $&vlow"
echo "en_restart_us = $&en_restart_us"
.endc
.end
