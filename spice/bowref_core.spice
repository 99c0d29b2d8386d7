*-------------------------------------------------------------------------------
* bowref_core.spice  stacked-junction dVBE core and its mirror array
*-------------------------------------------------------------------------------
.subckt bowref_core VDD VSS G GC TOPA TOPB XB VBE VREF QCE IBN ISU EN_B

*---- stack A branches: three units (3I) a level -------------------------------
* mains 40/8 for 1/f and 0.3 % matching
XMA1_1   mA1_1  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA1_1   VBE    GC   mA1_1  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA1_2   mA1_2  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA1_2   VBE    GC   mA1_2  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA1_3   mA1_3  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA1_3   VBE    GC   mA1_3  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA2_1   mA2_1  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA2_1   a2     GC   mA2_1  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA2_2   mA2_2  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA2_2   a2     GC   mA2_2  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA2_3   mA2_3  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA2_3   a2     GC   mA2_3  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA3_1   mA3_1  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA3_1   a3     GC   mA3_1  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA3_2   mA3_2  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA3_2   a3     GC   mA3_2  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA3_3   mA3_3  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA3_3   a3     GC   mA3_3  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA4_1   mA4_1  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA4_1   TOPA   GC   mA4_1  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA4_2   mA4_2  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA4_2   TOPA   GC   mA4_2  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMA4_3   mA4_3  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCA4_3   TOPA   GC   mA4_3  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58

*---- stack B branches: one unit (I) a level -----------------------------------
XMB1_1   mB1_1  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCB1_1   b1     GC   mB1_1  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMB2_1   mB2_1  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCB2_1   b2     GC   mB2_1  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMB3_1   mB3_1  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=8    ad=11.6   as=11.6   pd=80.58  ps=80.58
XCB3_1   b3     GC   mB3_1  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMB4_1   mB4_1  G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=80   l=16   ad=23.2   as=23.2   pd=160.58 ps=160.58 $ 4x area, noise feeds the ladder
XCB4_1   XB     GC   mB4_1  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58

*---- output branch MOUT: k = 3 units into VREF --------------------------------
XMOUT_1  mOUT_1 G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=80   l=16   ad=23.2   as=23.2   pd=160.58 ps=160.58 $ 4x area for 1/f
XCOUT_1  VREF   GC   mOUT_1 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMOUT_2  mOUT_2 G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=80   l=16   ad=23.2   as=23.2   pd=160.58 ps=160.58
XCOUT_2  VREF   GC   mOUT_2 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58
XMOUT_3  mOUT_3 G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=80   l=16   ad=23.2   as=23.2   pd=160.58 ps=160.58
XCOUT_3  VREF   GC   mOUT_3 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=4    ad=11.6   as=11.6   pd=80.58  ps=80.58

*---- amplifier bias and start-up sense copies ---------------------------------
XMIBN_1  mIBN_1 G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=8    ad=5.8    as=5.8    pd=40.58  ps=40.58 $ half unit, I/2
XCIBN_1  IBN    GC   mIBN_1 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20   l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58
XMSU     mSU    G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8    ad=0.3625 as=0.3625 pd=3.08   ps=3.08 $ I/32, W 40/32 at unit L
XCSU     ISU    GC   mSU    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=4    ad=0.3625 as=0.3625 pd=3.08   ps=3.08

*---- cascode bias GC ----------------------------------------------------------
* An eighth-unit copy of G pulls I/8 out of the long diode XMGC. Its VSG exceeds
* that of the cascodes by about 0.35 V, the VSD left on every main device
* (VDSAT 0.18 V at ss_cold).
XMGB     ngb    G    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=5    l=8    ad=1.45   as=1.45   pd=10.58  ps=10.58
XMND     ngb    ngb  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.5  l=8    ad=0.725  as=0.725  pd=5.58   ps=5.58
XMNM     GC     ngb  VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.5  l=8    ad=0.725  as=0.725  pd=5.58   ps=5.58
XMGC     GC     GC   VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58

*---- stack A: two pnp units a level at 3I -------------------------------------
* Two units a level halve the density of stack A. This moves the zero-slope voltage
* of the bracket onto 1.200 V (tempco 34 to 9 ppm/C at tt) and halves the XTI spread
* of the stack.
XQA1_1  VSS VSS  VBE  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA1_2  VSS VSS  VBE  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA2_1  VSS VBE  a2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA2_2  VSS VBE  a2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA3_1  VSS a2   a3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA3_2  VSS a2   a3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA4_1  VSS a3   TOPA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQA4_2  VSS a3   TOPA sky130_fd_pr__pnp_05v5_W3p40L3p40

*---- stack B: sixteen pnp units a level at I (area ratio 8) -------------------
XQB1_1  VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_2  VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_3  VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_4  VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_5  VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_6  VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_7  VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_8  VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_9  VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_10 VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_11 VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_12 VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_13 VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_14 VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_15 VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1_16 VSS VSS  b1   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_1  VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_2  VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_3  VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_4  VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_5  VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_6  VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_7  VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_8  VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_9  VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_10 VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_11 VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_12 VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_13 VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_14 VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_15 VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2_16 VSS b1   b2   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_1  VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_2  VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_3  VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_4  VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_5  VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_6  VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_7  VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_8  VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_9  VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_10 VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_11 VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_12 VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_13 VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_14 VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_15 VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3_16 VSS b2   b3   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_1  VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_2  VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_3  VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_4  VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_5  VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_6  VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_7  VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_8  VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_9  VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_10 VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_11 VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_12 VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_13 VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_14 VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_15 VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4_16 VSS b3   TOPB sky130_fd_pr__pnp_05v5_W3p40L3p40

*---- QC, four units at 3I -----------------------------------------------------
XQC_1   VSS VSS  QCE  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQC_2   VSS VSS  QCE  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQC_3   VSS VSS  QCE  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQC_4   VSS VSS  QCE  sky130_fd_pr__pnp_05v5_W3p40L3p40

*---- dummies ------------------------------------------------------------------
XQD_1   VSS VSS  VSS  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_2   VSS VSS  VSS  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_3   VSS VSS  VSS  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD_4   VSS VSS  VSS  sky130_fd_pr__pnp_05v5_W3p40L3p40

*---- power-down ---------------------------------------------------------------
XMEI     ENI    EN_B VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMEN     ENI    EN_B VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPG     G      ENI  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPC     GC     ENI  VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPV     VREF   EN_B VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ drains the 100 pF load
.ends bowref_core
