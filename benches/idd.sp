bowref idd: supply current, test mode off, from a transient
*-------------------------------------------------------------------------------
* idd.sp  supply current, test mode off
*-------------------------------------------------------------------------------
.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
VDD vdd 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
* EN high, trim 16, test port idle
XDUT vdd 0 vddl vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 vref tout rstn bowref_analog

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref) i(VDD) i(VDDL)
tran 0.2u 200u uic
meas tran ivdd avg i(VDD) from=190u to=200u
meas tran ivddl avg i(VDDL) from=190u to=200u
let idd_ua = -(ivdd + ivddl)*1e6
let iddl_ua = -ivddl*1e6
meas tran vr avg v(vref) from=190u to=200u
echo "idd_ua = $&idd_ua"
echo "idd_vddl_ua = $&iddl_ua"
echo "idd_vref_v = $&vr"
.endc
.end
