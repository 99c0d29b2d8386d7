bowref zero_hold: the zero-current state held for 1 s with the start-up pulls cut
*-------------------------------------------------------------------------------
* zero_hold.sp  zero-current state over a long run, pulls cut
*-------------------------------------------------------------------------------
* The start-up block stays in, with the gates of its G and GC pulls held at VSS, so
* every leakage path of the macro is there. The reference has its own supply probe.
.include $ROOT/spice/bowref_ref.spice
VDD vdd 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
VRS vdd vdd_ref 0
XREF vdd_ref 0 vddl vdd_ref vdd_ref 0 0 0 0 0 0 0 0 0 0 0 0 run g gc isu en_b vref tout rstn bowref_ref
XSU vdd 0 g gc isu en_b run bowref_startup
VCUT xsu.pg 0 0
VCUTC xsu.pe 0 0

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save i(VRS) i(VDDL) v(vref)
tran 0.5m 1 0 0.5m uic
let iref = i(VRS) - i(VDDL)
meas tran ipk max iref from=1m to=1
meas tran iend avg iref from=0.99 to=1
meas tran vend find v(vref) at=1
let zero_hold_ua = ipk*1e6
let zero_hold_end_ua = iend*1e6
echo "zero_hold_ua = $&zero_hold_ua"
echo "zero_hold_end_ua = $&zero_hold_end_ua"
echo "zero_hold_vref_v = $&vend"
.endc
.end
