*-------------------------------------------------------------------------------
* bowref_startup.spice  self-bias start-up with current sense
*-------------------------------------------------------------------------------
* RD is xhigh_po like the core's ladder, so V(ISU) is a resistor-ratio PTAT voltage
* near 4.4 V running at 27 C at every process corner. Once the core runs the block
* draws 0.6 nA at 27 C and 22 nA at ff 125 C, through MW and the leakage keepers.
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

*---- leakage keepers -----------------------------------------------------------
* Above about 100 C, on ramps slower than about 10 ms, the off leakage of MS
* outweighs MW and the ramp through CY, and that of the amplifier's sink XMN2 pulls G
* down until the core starts by itself. XKY and XKG are off NMOS from VDD, gate and
* body on their source in isolated p-wells, so they leak as MS and XMN2 do, ten and
* four times over. A PMOS mirror of an off copy did the same, but its diode node,
* set by leakage alone, broke gmin stepping in the AC benches' operating point.
XKY VDD Y Y Y sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 x MS
XKG1 VDD G G G sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 4 x XMN2
XKG2 VDD G G G sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKG3 VDD G G G sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XKG4 VDD G G G sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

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

*---- G pull gate, fading with ISU ----------------------------------------------
* PG rises with PE, but after the release it falls only through XNF, whose gate is
* ISU: over some 75 us while the current is still near the trip, within a microsecond
* once the core runs, and not at all if the core falls back. A step release at part
* current let G jump up by the pull's share of the second stage's current, and at
* 125 C the core fell back to the zero-current state.
XPG1 pg1 Yb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG2 PG EN_B pg1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNG1 PG EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off at once with EN
XNG2 PG Yb ng2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF ng2 ISU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1/19 of MS, 4 fF on ISU
XCPG PG VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF

*---- G and GC pulls, limited by L ---------------------------------------------
XPG G PG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 13 uA, 0.2 V/us on G
XPC1 pc1 PE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6 uA into 6 pF on GC
XPC2 GC PE pc1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bowref_startup
