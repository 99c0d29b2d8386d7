*-------------------------------------------------------------------------------
* bowref_tbuf.spice  two-stage unity-gain test buffer
*-------------------------------------------------------------------------------
* Each core node drives its own input pair, so no switch touches VBE, TOPA or TOPB.
* The mux switches the pairs' tail sources. TSENSE is tied to TOUT in the parent and
* is where a bench breaks the loop.
.subckt bowref_tbuf VDD VSS VBE TOPA TOPB TOUT TSENSE S2 S1 S0 SB2 SB1 SB0 BEN

*---- enable inverter ----------------------------------------------------------
* long, so crowbar stays under 10 uA at ff_hot
XMIP  BENB BEN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN  BENB BEN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4  ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- bias, 1 uA ---------------------------------------------------------------
XMPB  PB   PB   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XRB   PB   RBN  VSS     sky130_fd_pr__res_xhigh_po   w=0.35 l=440 $ 2.9 MOhm
XMSW  RBN  BEN  NB  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB  NB   NB   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
* off clamps
XMCPB PB   BEN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCNB NB   BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* delays PB about 1 us behind NB, so the fold sinks run before the VBE tail
XCPB  PB   VDD          sky130_fd_pr__cap_mim_m3_1   w=22   l=22

*---- fold cascode bias --------------------------------------------------------
XMCBP VC   PB   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XMCB1 VC   VC   CB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58  as=0.58  pd=4.58 ps=4.58
XMCB2 CB2  CB2  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XMCVC VC   BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- first-stage load, 0.5 uA a side ------------------------------------------
XMD   D    D    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58 ps=4.58
XMO   O1   D    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58 ps=4.58
* off clamp, long to limit its pull through Cc
XMCO  O1   BEN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10  ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- TOPA pair ----------------------------------------------------------------
* 2 um2 gates keep charge out of TOPA
XNA1  O1   TOPA   TA  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58 ps=1.58
XNA2  D    TSENSE TA  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58 ps=1.58
XNTA  TA   NB     TAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XSA   TAS  S1     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

*---- TOPB pair ----------------------------------------------------------------
XNB1  O1   TOPB   TB  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB2  D    TSENSE TB  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58 ps=1.58
XNTB  TB   NB     TBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XSB   TBS  S2     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

*---- VBE pair, folded ---------------------------------------------------------
* Wells go on VDD, not the tail, because the tail's swing would couple into VBE
* through the gate-to-well capacitance.
XPV1  FB   VBE    TV  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=4   ad=0.29  as=0.29  pd=2.58 ps=2.58
XPV2  FA   TSENSE TV  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=4   ad=0.29  as=0.29  pd=2.58 ps=2.58
XPTV  TV   PB     TVS VDD sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XSV   TVS  SB0    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58
* fold sinks, on whenever BEN is high
XNFA  FA   NB     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XNFB  FB   NB     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XNCA  D    GC     FA  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1   ad=0.29  as=0.29  pd=2.58 ps=2.58
XNCB  O1   GC     FB  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1   ad=0.29  as=0.29  pd=2.58 ps=2.58
XTF1N GC   S0     VC  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTF1P GC   SB0    VC  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long, so the S0/SB0 overlap barely loads VC
XTF1C GC   SB0    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- second stage -------------------------------------------------------------
XSP   PS   BENB   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64  as=4.64  pd=32.58 ps=32.58
* 16x XMO, so O1 = D when balanced
XPO   TOUT O1     PS  VDD sky130_fd_pr__pfet_g5v0d10v5 w=32  l=2   ad=9.28  as=9.28  pd=64.58 ps=64.58
XNO   TOUT NB     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58

*---- compensation -------------------------------------------------------------
* Cc sets the peak slewing current of XPO
XCC   O1   CZ            sky130_fd_pr__cap_mim_m3_1   w=55   l=55
XRZ   CZ   TOUT VSS      sky130_fd_pr__res_xhigh_po   w=0.35 l=15

*---- off-state pull-down ------------------------------------------------------
* saturated near 25 uA, so the load drains without a surge
XNPD  TOUT BENB   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8   ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bowref_tbuf
