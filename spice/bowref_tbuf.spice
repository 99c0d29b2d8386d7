*-------------------------------------------------------------------------------
* bowref_tbuf.spice  two-stage unity-gain test buffer
*-------------------------------------------------------------------------------
* Each core node drives its own input pair, so no switch touches VBE, TOPA or TOPB.
* The mux switches the pairs' tail sources. TSENSE is tied to TOUT in the parent and
* is where a bench breaks the loop. SB2..SB0 are not used inside.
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

*---- first-stage load, 0.5 uA a side ------------------------------------------
* L 20 puts the load in strong inversion, so its mismatch reaches the input at
* about a fifth
XMD   D    D    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=20  ad=1.16  as=1.16  pd=8.58 ps=8.58
XMO   O1   D    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=20  ad=1.16  as=1.16  pd=8.58 ps=8.58
* off clamp, long to limit its pull through Cc
XMCO  O1   BEN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10  ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- TOPA pair ----------------------------------------------------------------
* Native devices: for the same gate area they move about a seventh of the
* g5v0d10v5 nfet's gate charge when their tail switches, and match better.
* 80 um2 a side holds the pair near 1 mV sigma.
XNA1a O1   TOPA   TA  VSS sky130_fd_pr__nfet_05v0_nvt  w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58
XNA1b O1   TOPA   TA  VSS sky130_fd_pr__nfet_05v0_nvt  w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58
XNA2a D    TSENSE TA  VSS sky130_fd_pr__nfet_05v0_nvt  w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58
XNA2b D    TSENSE TA  VSS sky130_fd_pr__nfet_05v0_nvt  w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58
XNTA  TA   NB     TAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XSA   TAS  S1     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

*---- TOPB pair ----------------------------------------------------------------
XNB1a O1   TOPB   TB  VSS sky130_fd_pr__nfet_05v0_nvt  w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58
XNB1b O1   TOPB   TB  VSS sky130_fd_pr__nfet_05v0_nvt  w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58
XNB2a D    TSENSE TB  VSS sky130_fd_pr__nfet_05v0_nvt  w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58
XNB2b D    TSENSE TB  VSS sky130_fd_pr__nfet_05v0_nvt  w=10  l=4   ad=2.9   as=2.9   pd=20.58 ps=20.58
XNTB  TB   NB     TBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XSB   TBS  S2     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

*---- VBE pair -----------------------------------------------------------------
* native, so at VBE its tail still leaves the sink headroom; narrower and longer
* than the TOPA pair because its source follows TSENSE up to TOPA while it is off,
* and the overlap capacitance carries that swing into VBE
XNV1a O1   VBE    TV  VSS sky130_fd_pr__nfet_05v0_nvt  w=5   l=8   ad=1.45  as=1.45  pd=10.58 ps=10.58
XNV1b O1   VBE    TV  VSS sky130_fd_pr__nfet_05v0_nvt  w=5   l=8   ad=1.45  as=1.45  pd=10.58 ps=10.58
XNV2a D    TSENSE TV  VSS sky130_fd_pr__nfet_05v0_nvt  w=5   l=8   ad=1.45  as=1.45  pd=10.58 ps=10.58
XNV2b D    TSENSE TV  VSS sky130_fd_pr__nfet_05v0_nvt  w=5   l=8   ad=1.45  as=1.45  pd=10.58 ps=10.58
XNTV  TV   NB     TVS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XSV   TVS  S0     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

*---- second stage -------------------------------------------------------------
XSP   PS   BENB   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64  as=4.64  pd=32.58 ps=32.58
* O1 sits 0.2 to 0.35 V above D, which the first stage's gain leaves as under
* 1 mV at the input
XPO   TOUT O1     PS  VDD sky130_fd_pr__pfet_g5v0d10v5 w=32  l=2   ad=9.28  as=9.28  pd=64.58 ps=64.58
XNO   TOUT NB     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58

*---- compensation -------------------------------------------------------------
* Cc sets the peak slewing current of XPO; four kit units
XCCa  O1   CZ            sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XCCb  O1   CZ            sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XCCc  O1   CZ            sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XCCd  O1   CZ            sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XRZ   CZ   TOUT VSS      sky130_fd_pr__res_xhigh_po   w=0.35 l=15

*---- off-state pull-down ------------------------------------------------------
* saturated near 25 uA, so the load drains without a surge
XNPD  TOUT BENB   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8   ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bowref_tbuf
