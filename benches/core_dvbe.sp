bowref core_dvbe: the core alone, TOPA - TOPB against 4 kT/q ln 24
*-------------------------------------------------------------------------------
* core_dvbe.sp  stack difference of the core alone
*-------------------------------------------------------------------------------
* One stack B unit more or less on a level moves dvbe_excess_pct by about 1 %.

*---- supply, G from a mirror replica ------------------------------------------
VDD   vdd  0 pwl(0 0 10u {vdd})
IREF  gref 0 pwl(0 0 10u 5u)
XMR   gref gref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
RG    gref g    20k
REN   en_b 0    1k

XCORE vdd 0 g gc topa topb xb vbe vref qce ibn isu en_b bowref_core

*---- next stages: Rtap16 and R2 of the trim ladder, the amplifier's tail diode, RD 
XRT1  xb   rt1  0 sky130_fd_pr__res_xhigh_po w=8 l=64.64
XRT2  rt1  rt2  0 sky130_fd_pr__res_xhigh_po w=8 l=64.64
XRT3  rt2  rt3  0 sky130_fd_pr__res_xhigh_po w=8 l=64.64
XRT4  rt3  topb 0 sky130_fd_pr__res_xhigh_po w=8 l=64.64
XR2A  vref r2m  0 sky130_fd_pr__res_xhigh_po w=8 l=62.4876
XR2B  r2m  qce  0 sky130_fd_pr__res_xhigh_po w=8 l=62.4798
XMT   ibn  ibn  0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRD1  isu  rd1  0 sky130_fd_pr__res_xhigh_po w=0.35 l=670
XRD2  rd1  rd2  0 sky130_fd_pr__res_xhigh_po w=0.35 l=670
XRD3  rd2  rd3  0 sky130_fd_pr__res_xhigh_po w=0.35 l=670
XRD4  rd3  0    0 sky130_fd_pr__res_xhigh_po w=0.35 l=670

BTK   tk   0 v=temper+273.15

.control
save v(topa) v(topb) v(vref) v(qce) v(xb) v(tk)
tran 0.2u 200u uic
let dvbe = v(topa) - v(topb)
let ideal = 4 * 1.380649e-23 * v(tk) / 1.602176634e-19 * 3.178053830347945
meas tran dv avg dvbe from=180u to=200u
meas tran di avg ideal from=180u to=200u
meas tran vr avg v(vref) from=180u to=200u
let dvbe_mv = dv * 1000
let dvbe_ideal_mv = di * 1000
let dvbe_error_mv = (dv - di) * 1000
let dvbe_excess_pct = (dv / di - 1) * 100
let core_vref_mv = vr * 1000
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_ideal_mv = $&dvbe_ideal_mv"
echo "dvbe_error_mv = $&dvbe_error_mv"
echo "dvbe_excess_pct = $&dvbe_excess_pct"
echo "core_vref_mv = $&core_vref_mv"
.endc
.end
