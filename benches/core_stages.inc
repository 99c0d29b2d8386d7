*-------------------------------------------------------------------------------
* core_stages.inc  the core alone with its next stages, for the model
*-------------------------------------------------------------------------------
* A deck gives VDD (vdd) and IREF (gref to 0). G comes from a mirror replica through
* 20 kOhm in place of the amplifier, so the core has one operating point. Ammeters
* sit in the B4 branch (XB into the ladder) and in MOUT (VREF into R2).
XMR   gref gref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
RG    gref g    20k
REN   en_b 0    1k
XCORE vdd 0 g gc topa topb xb vbe vref qce ibn isu en_b bowref_core

*---- Rtap16 and R2 of the ladder, the amplifier's tail diode, RD -----------------
* The linear body, as in the benches of the whole reference: the kit's body failed an
* operating point here once the core's bias copies were cut (Design failures, item 82).
VMB   xb   xbl  dc 0
XRT1  xbl  rt1  0 bowref_res_xhigh_po_lin w=8 l=64.64
XRT2  rt1  rt2  0 bowref_res_xhigh_po_lin w=8 l=64.64
XRT3  rt2  rt3  0 bowref_res_xhigh_po_lin w=8 l=64.64
XRT4  rt3  topb 0 bowref_res_xhigh_po_lin w=8 l=64.64
VMO   vref vrl  dc 0
XR2A  vrl  r2m  0 bowref_res_xhigh_po_lin w=8 l=62.4876
XR2B  r2m  qce  0 bowref_res_xhigh_po_lin w=8 l=62.4798
XMT   ibn  ibn  0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRD1  isu  rd1  0 bowref_res_xhigh_po_lin w=0.35 l=670
XRD2  rd1  rd2  0 bowref_res_xhigh_po_lin w=0.35 l=670
XRD3  rd2  rd3  0 bowref_res_xhigh_po_lin w=0.35 l=670
XRD4  rd3  0    0 bowref_res_xhigh_po_lin w=0.35 l=670
