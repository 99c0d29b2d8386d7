*-------------------------------------------------------------------------------
* bowref_amp.spice  two-stage Miller error amplifier
*-------------------------------------------------------------------------------
.subckt bowref_amp VDD VSS INP INN G IBN EN_B

*---- input pair ----------------------------------------------------------------
* INN on the diode side: stage 2 inverts, so G still rises when INP > INN
XM1   nd    INN   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 1280 um2: the pair's 1/f leads the amplifier's noise
XM2   x     INP   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58

*---- load ----------------------------------------------------------------------
XM3   nd    nd    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ L=20 for 1/f at low gm
XM4   x     nd    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58

*---- bias ----------------------------------------------------------------------
XM5   IBN   IBN   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA from the core
XM6   tail  IBN   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA: gm1 sets the crossover
XMBL  IBN   VSS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleeder: outleaks the core's off IBN branch, so leakage cannot bias the tail
XMEN  IBN   EN_B  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- second stage --------------------------------------------------------------
* MP2 near the mirror unit's current density, so X sits within 0.1 V of G and Cc
* needs almost no charge at power-up: a weak-inversion MP2 (more gm2) holds G about
* 0.25 V too high once the start-up lets go, until stage 1 has charged Cc.
* MN2 is a Widlar copy of IBN: IBN follows G, and a plain copy would put a negative
* conductance of 0.55 gm(unit) on G, most of gm2.
XMP2  G     x     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=14.4 l=3 ad=4.18 as=4.18 pd=29.38 ps=29.38
XMN2  G     IBN   sw    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 8x XM5's W/L
XRW   sw    VSS   VSS        sky130_fd_pr__res_xhigh_po w=1.41 l=33 $ 49 kOhm: 2.9 uA at tt, PTAT over R like the core

*---- Miller compensation -------------------------------------------------------
* Rz puts a zero near the G pole (gm2 against 20 pF of mirror gates), which lifts the
* crossover above gm1 A3 / 2 pi Cc, to 130 kHz at tt. Cc and the mirror gates tie G to
* VDD: with the core off, G follows a fast VDD step to 98.7 % or more, 76 times its
* capacitance to VSS (R5 asks five times)
XRZ   x     cz    VSS        sky130_fd_pr__res_xhigh_po w=1.41 l=30 $ 44 kOhm
XCC1  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144 $ 7 x 20.8 pF
XCC2  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144
XCC3  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144
XCC4  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144
XCC5  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144
XCC6  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144
XCC7  cz    G                sky130_fd_pr__cap_mim_m3_1 w=72 l=144

*---- G keeper ------------------------------------------------------------------
* a saturated copy of the load current, a few nA, so it does not load G; starved,
* it copies the pair's leakage into G and holds G at VDD
XMK1  k1    nd    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2  k2    nd    k1    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3  k3    nd    k2    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4  G     nd    k3    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*---- headroom clamp ------------------------------------------------------------
* With the stacks railed (TOPA near VDD) the amplifier would drive G down and MOUT
* flood VREF. XMF holds G no lower than INN - VGS, so the mirrors get about an NMOS
* threshold of VSG; XMX holds X at the load diode, so Cc does not wind up while G is
* held and the loop takes over without an overshoot. Both are off in operation: TOPA
* is 0.3 V at most above G and nd (ss_cold, 4.5 V). Isolated p-wells (deep n-well on
* VDD) with their bodies on their sources, so no body effect.
XMF   VDD   INN   G     G    sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMX   x     INN   nd    nd   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bowref_amp
