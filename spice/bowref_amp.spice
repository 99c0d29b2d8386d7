*-------------------------------------------------------------------------------
* bowref_amp.spice  two-stage Miller error amplifier
*-------------------------------------------------------------------------------
.subckt bowref_amp VDD VSS INP INN G IBN EN_B

*---- input pair ---------------------------------------------------------------
* INN sits on the diode side because stage 2 inverts, so G rises when INP > INN.
* Eight fingers a device, drawn as a cross-quad over two rows (no n-diffusion over
* 15 um from a p-tap); the dummies at the rows' ends sit on the tail, off
XM1A  nd    INN   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 x 160 um2 for 1/f noise
XM1B  nd    INN   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1C  nd    INN   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1D  nd    INN   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1E  nd    INN   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1F  nd    INN   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1G  nd    INN   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1H  nd    INN   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2A  x     INP   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2B  x     INP   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2C  x     INP   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2D  x     INP   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2E  x     INP   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2F  x     INP   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2G  x     INP   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2H  x     INP   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDP1 tail  VSS   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDP2 tail  VSS   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDP3 tail  VSS   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDP4 tail  VSS   tail  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

*---- load ---------------------------------------------------------------------
* two fingers a device, interdigitated ABBA
XM3A  nd    nd    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ long for 1/f at low gm
XM3B  nd    nd    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58
XM4A  x     nd    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58
XM4B  x     nd    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMDL1 nd    VDD   nd    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ end dummies, off
XMDL2 nd    VDD   nd    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58

*---- bias ---------------------------------------------------------------------
XM5   IBN   IBN   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ I/2 from core
XM6   tail  IBN   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA tail
XMBL  IBN   VSS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leakage bleeder
XMEN  IBN   EN_B  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- second stage -------------------------------------------------------------
* XMP2 runs near the mirror unit's current density, so X starts near G and Cc needs
* little charge. In weak inversion it held G 0.25 V high after start-up released it.
* XMN2 is a Widlar copy of IBN because a plain copy puts a negative conductance of
* 0.55 gm(unit) on G.
XMP2  G     x     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=14.4 l=3 ad=4.18 as=4.18 pd=29.38 ps=29.38
* XM5 and XMN2 are drawn as single fingers: the kit's models are binned by finger
* width, and in fingers of 5 and 10 um they raised the current 2.6 % and the
* crossover 4 % (amp_ol, tt).
XMN2  G     IBN   sw    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 16x XM5 W/L at half its current
XRW   sw    VSS   VSS        sky130_fd_pr__res_xhigh_po w=1.41 l=33 $ 49 kOhm, 2.9 uA at tt

*---- Miller compensation ------------------------------------------------------
* XRZ puts a zero near the G pole (gm2 against the mirror gates and CG). Cc, CG and
* the mirror gates also tie G to VDD, so with the core off G follows a fast VDD step.
* Cc is the least that holds 60 deg and 12 dB at every corner and crossing together
* with the line-transient and start-up rows. 60 units held the margins with CG 24 and
* RZ 63 kOhm, but the slower G raised the 0.5 V line peak to 12.6 mV and start-up to
* 48 us at ss_cold.
XRZ   x     cz    VSS        sky130_fd_pr__res_xhigh_po w=1.41 l=36 $ 53 kOhm
XCC1  cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc, 72 x 1.8 pF: the kit draws units up to 30 x 30
XCC2  cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3  cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC4  cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC5  cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC6  cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC7  cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC8  cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC9  cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC10 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC11 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC12 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC13 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC14 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC15 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC16 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC17 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC18 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC19 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC20 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC21 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC22 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC23 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC24 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC25 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC26 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC27 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC28 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC29 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC30 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC31 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC32 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC33 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC34 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC35 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC36 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC37 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC38 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC39 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC40 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC41 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC42 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC43 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC44 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC45 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC46 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC47 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC48 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC49 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC50 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC51 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC52 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC53 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC54 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC55 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC56 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC57 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC58 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC59 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC60 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC61 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC62 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC63 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC64 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC65 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC66 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC67 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC68 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC69 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC70 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC71 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC72 cz    G                sky130_fd_pr__cap_mim_m3_1 w=30 l=30

*---- G shunt ------------------------------------------------------------------
* Above the zero Cc is a short and the loop gain is about gm1 RZ gm2 / (2 pi f C(G)),
* so the gain margin is set by G's capacitance rather than by Cc.
XCG1  G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 12 x 1.8 pF
XCG2  G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG3  G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG4  G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG5  G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG6  G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG7  G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG8  G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG9  G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG10 G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG11 G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG12 G     VDD              sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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
