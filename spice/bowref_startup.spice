*-------------------------------------------------------------------------------
* bowref_startup.spice  self-bias start-up with current sense
*-------------------------------------------------------------------------------
* RD is xhigh_po like the core's ladder, so V(ISU) is a resistor-ratio PTAT voltage
* near 4.4 V running at 27 C at every process corner. Once the core runs only the
* weak stack MW draws current through MS (0.5 nA at 27 C, 17 nA at ff 125 C).
.subckt bowref_startup VDD VSS G GC ISU EN_B RUN

*---- current sense ------------------------------------------------------------
* RD is 18.9 MOhm at minimum width for the least RD x C lag, so MS trips near 30 %
* of the running current at -40 C.
XRD1 ISU rd1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=670 $ RD, 4 x 4.7 MOhm
XRD2 rd1 rd2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=670
XRD3 rd2 rd3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=670
XRD4 rd3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=670
XMCL ISU EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears ISU while off
XMS Y ISU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate for a fast ISU

*---- Y keeper, 1 uA while Y high ----------------------------------------------
XMK1 yk1 Yb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 yk2 Yb yk1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 yk3 Yb yk2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 Y Yb yk3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*---- Y weak pull-up, always on ------------------------------------------------
XMW1 w1 w1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2 w2 w2 w1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW3 w3 w3 w2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW4 Y Y w3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ re-arms the detector
XCY Y VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, Y starts high

*---- logic --------------------------------------------------------------------
XMI1P Yb Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Yb = not Y
XMI1N Yb Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P EN EN_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN = not EN_B
XMI2N EN EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS Y EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ presets Y high while off
XPE1 pe1 Yb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PE = NOR(Yb, EN_B)
XPE2 PE EN_B pe1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNE1 PE Yb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNE2 PE EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRU1 ru1 Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ RUN = NOR(Y, EN_B)
XRU2 RUN EN_B ru1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN1 RUN Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2 RUN EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- G and GC pulls, limited by L ---------------------------------------------
XPG G PE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 13 uA, 0.2 V/us on G
XPC1 pc1 PE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6 uA into 6 pF on GC
XPC2 GC PE pc1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bowref_startup
