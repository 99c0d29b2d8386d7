bowref model_core: the core alone, stack difference and mirror ratios against temperature
*-------------------------------------------------------------------------------
* model_core.sp  stack difference and output ratio for the model
*-------------------------------------------------------------------------------
* As core_dvbe: a mirror replica fed 5 uA biases G through 20 kOhm in place of the
* amplifier, and the next stages are the ladder's Rtap16, R2 and the amplifier's
* tail diode. Ammeters sit in the B4 branch (XB into the ladder) and in MOUT (VREF
* into R2). G is forced, so the core has one operating point. The bias spans the
* core's I from -40 C at code 0 to 125 C at code 31.
VDD   vdd  0 dc {vdd}
IREF  gref 0 dc 5u
XMR   gref gref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
RG    gref g    20k
REN   en_b 0    1k

XCORE vdd 0 g gc topa topb xb vbe vref qce ibn isu en_b bowref_core

*---- next stages ----------------------------------------------------------------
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

.control
foreach tc -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp = $tc
  foreach bias 3e-6 5e-6 9.5e-6
    alter IREF dc = $bias
    op
    let dv = v(topa) - v(topb)
    let ib = i(VMB)
    let io = i(VMO)
    let vq = v(qce)
    let ta = v(topa)
    echo "core temp $tc bias_a $bias dv_v $&dv ib4_a $&ib iout_a $&io qce_v $&vq topa_v $&ta"
    destroy
  end
end
.endc
.end
