bowref untrim: VREF at code 16 (pins), test port idle, after a 10 us supply ramp
*-------------------------------------------------------------------------------
* untrim.sp  untrimmed VREF error at code 16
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
tran 0.2u 200u uic
meas tran vref_v avg v(vref) from=190u to=200u
let untrimmed_error_mv = (vref_v - 1.2)*1000
echo "untrimmed_error_mv = $&untrimmed_error_mv"
.endc
.end
