bowref model_mismatch: the model's block figures at 27 C, for their mismatch sigmas
*-------------------------------------------------------------------------------
* model_mismatch.sp  block figures of one mismatch sample
*-------------------------------------------------------------------------------
* The core, ladder and amplifier of model_core, model_ladder and model_amp, each
* alone, at 27 C and code 16. Run over fixed-seed samples (make model-yield), the
* spread of each figure is a sigma of the model's Monte Carlo.

*---- core -------------------------------------------------------------------------
VDD   vdd  0 dc {vdd}
IREF  gref 0 dc 5u
XMR   gref gref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
RG    gref g    20k
REN   en_b 0    1k
XCORE vdd 0 g gc topa topb xb vbe vref qce ibn isu en_b bowref_core
VMB   xb   xbl  dc 0
XRT1  xbl  rt1  0 sky130_fd_pr__res_xhigh_po w=8 l=64.64
XRT2  rt1  rt2  0 sky130_fd_pr__res_xhigh_po w=8 l=64.64
XRT3  rt2  rt3  0 sky130_fd_pr__res_xhigh_po w=8 l=64.64
XRT4  rt3  topb 0 sky130_fd_pr__res_xhigh_po w=8 l=64.64
VMO   vref vrl  dc 0
XR2A  vrl  r2m  0 sky130_fd_pr__res_xhigh_po w=8 l=62.4876
XR2B  r2m  qce  0 sky130_fd_pr__res_xhigh_po w=8 l=62.4798
XMT   ibn  ibn  0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRD1  isu  rd1  0 sky130_fd_pr__res_xhigh_po w=0.35 l=670
XRD2  rd1  rd2  0 sky130_fd_pr__res_xhigh_po w=0.35 l=670
XRD3  rd2  rd3  0 sky130_fd_pr__res_xhigh_po w=0.35 l=670
XRD4  rd3  0    0 sky130_fd_pr__res_xhigh_po w=0.35 l=670

*---- ladder at code 16 -------------------------------------------------------------
IL    0    lxb  dc 5u
VTB   ltopb 0   dc 2.5
IR2   0    lvref dc 15u
VQ    lqce 0    dc 0.7
XTRIM lxb ltopb ltap lvref lqce vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 bowref_trim

*---- amplifier ------------------------------------------------------------------------
IIBN  vdd  ibna dc 5u
XPR   agref agref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
IAREF agref 0 dc 5u
VCM   vcm  0 dc 2.9
VINN  inn  vcm dc 0
EINP  inp  vcm fr f 1
RSV   ag   f   1e9
CSV   f    0   1
RSR   agref fr 1e9
CSR   fr   0   1
CG    ag   vdd 20p
XAMP  vdd 0 inp inn ag ibna 0 bowref_amp

.control
option temp = 27
op
let dv_mv = (v(topa) - v(topb)) * 1e3
let k_out = i(VMO) / i(VMB)
let ib4_ua = i(VMB) * 1e6
let qce_mv = v(qce) * 1e3
let r2_rtap = (v(lvref) - v(lqce)) / (v(ltap) - v(ltopb)) / 3
let vos_uv = (v(inp) - v(inn)) * 1e6
echo "mm_dv_mv = $&dv_mv"
echo "mm_k_out = $&k_out"
echo "mm_ib4_ua = $&ib4_ua"
echo "mm_qce_mv = $&qce_mv"
echo "mm_r2_rtap = $&r2_rtap"
echo "mm_vos_uv = $&vos_uv"
.endc
.end
