*-------------------------------------------------------------------------------
* bowref_amp.spice  two-stage Miller error amplifier
*-------------------------------------------------------------------------------
.subckt bowref_amp VDD VSS INP INN G IBN EN_B

*---- input pair ---------------------------------------------------------------
* INN sits on the diode side because stage 2 inverts, so G rises when INP > INN.
XM1   nd    INN   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 1280 um2 for 1/f noise
XM2   x     INP   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58

*---- load ---------------------------------------------------------------------
XM3   nd    nd    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ long for 1/f at low gm
XM4   x     nd    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58

*---- bias ---------------------------------------------------------------------
XM5   IBN   IBN   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA from core
XM6   tail  IBN   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA tail
XMBL  IBN   VSS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leakage bleeder
XMEN  IBN   EN_B  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- second stage -------------------------------------------------------------
* XMP2 runs near the mirror unit's current density, so X starts near G and Cc needs
* little charge. In weak inversion it held G 0.25 V high after start-up released it.
* XMN2 is a Widlar copy of IBN because a plain copy puts a negative conductance of
* 0.55 gm(unit) on G.
XMP2  G     x     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=14.4 l=3 ad=4.18 as=4.18 pd=29.38 ps=29.38
XMN2  G     IBN   sw    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 8x XM5 W/L
XRW   sw    VSS   VSS        sky130_fd_pr__res_xhigh_po w=1.41 l=33 $ 49 kOhm, 2.9 uA at tt

*---- Miller compensation ------------------------------------------------------
* XRZ puts a zero near the G pole (gm2 against 20 pF of mirror gates) and lifts the
* crossover to 130 kHz at tt. Cc and the mirror gates also tie G to VDD, so with the
* core off G follows a fast VDD step to within 1.3 %.
XRZ   x     cz    VSS        sky130_fd_pr__res_xhigh_po w=1.41 l=30 $ 44 kOhm
XCC1  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144 $ Cc, 7 x 20.8 pF
XCC2  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144
XCC3  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144
XCC4  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144
XCC5  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144
XCC6  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144
XCC7  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144

*---- G keeper -----------------------------------------------------------------
* A few nA, so G is not loaded. With the pair starved it copies the pair's leakage
* into G and holds G at VDD.
XMK1  k1    nd    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2  k2    nd    k1    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3  k3    nd    k2    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4  G     nd    k3    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*---- headroom clamp -----------------------------------------------------------
* With TOPA railed near VDD the amplifier would pull G down and flood VREF. XMF
* holds G at INN - VGS or above, and XMX holds X at the load diode so that Cc does not
* wind up and the loop takes over without overshoot. Both are off in operation.
* Their bodies sit on their sources in isolated p-wells.
XMF   VDD   INN   G     G    sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMX   x     INN   nd    nd   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bowref_amp
