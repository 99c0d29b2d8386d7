bowref zero: the reference without its start-up block, after the same 10 us ramp
*-------------------------------------------------------------------------------
* zero.sp  supply current without the start-up block
*-------------------------------------------------------------------------------
.include $ROOT/spice/bowref_ref.spice
VDD vdd 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
* RUN held low, G, GC and ISU left to the core
XDUT vdd 0 vddl vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 g gc isu en_b vref tout rstn bowref_ref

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
meas tran vr avg v(vref) from=190u to=200u
echo "idd_ua = $&idd_ua"
echo "zero_vref_v = $&vr"
.endc
.end
