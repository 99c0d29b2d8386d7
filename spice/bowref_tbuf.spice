*-------------------------------------------------------------------------------
* bowref_tbuf.spice  two-stage unity-gain test buffer
*-------------------------------------------------------------------------------
* Each core node drives the gate of its own source follower, which runs at a fixed
* current whenever the core does, so neither SEL nor BEN changes its gate charge.
* TSENSE drives a matched follower for each selection; the mux switches only the
* follower outputs into the shared pair. TSENSE is tied to TOUT in the parent and
* is where a bench breaks the loop.
.subckt bowref_tbuf VDD VSS VBE TOPA TOPB TOUT TSENSE S2 S1 S0 SB2 SB1 SB0 BEN G GC

*---- enable inverter ----------------------------------------------------------
* long, so crowbar stays under 10 uA at ff_hot
XMIP  BENB BEN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN  BENB BEN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4  ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- follower bias from the core, I/50 ----------------------------------------
* A 1/10 copy of the core's 40/8 unit under its GC cascode, so the followers run
* whenever the core does and draw nothing while it is off. Nothing on G or GC
* switches, and the copy adds about 30 fF to G.
XMGB  ngc  G    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=10  ad=0.29  as=0.29  pd=2.58 ps=2.58
XCGB  NF   GC   ngc VDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   ad=0.29  as=0.29  pd=2.58 ps=2.58
XMNF1 NF   NF   NF2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XMNF2 NF2  NF   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
* PMOS reference for the VBE followers
XMKP1 PF   NF   KP  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XMKP2 KP   NF   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XMPF1 PF   PF   PF2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XMPF2 PF2  PF   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58

*---- TOPA followers -----------------------------------------------------------
* The input follower XF and the feedback follower XG are matched and interleaved,
* so TOUT = TOPA when PA = NA; the error is their mismatch plus the shared pair's,
* the latter raised by 1/0.8, the followers' gain. Sinks of two L 20 in series
* leave 0.45 mV of their mismatch at TOUT; series switches alike in both, the
* input one always on.
XFA1  VDD  TOPA   PA   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XGA1  VDD  TSENSE NA   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XGA2  VDD  TSENSE NA   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XFA2  VDD  TOPA   PA   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XGA3  VDD  TSENSE NA   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XFA3  VDD  TOPA   PA   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XFA4  VDD  TOPA   PA   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XGA4  VDD  TSENSE NA   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XKA1  PA   NF     KA1  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XKA2  KA1  NF     KA3  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XKA3  NA   NF     KA2  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XKA4  KA2  NF     KA4  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XWA1  KA3  VDD    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
XWA2  KA4  S1     VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
* 4 pF on PA, so that the shared pair's gate charge and the mux's charge sharing
* move PA, and with it the charge in XFA, by a few mV
XCHAa  PA   VSS           sky130_fd_pr__cap_mim_m3_1   w=22.5 l=22.5
XCHAb  PA   VSS           sky130_fd_pr__cap_mim_m3_1   w=22.5 l=22.5
XCHAc  PA   VSS           sky130_fd_pr__cap_mim_m3_1   w=22.5 l=22.5
XCHAd  PA   VSS           sky130_fd_pr__cap_mim_m3_1   w=22.5 l=22.5

*---- TOPB followers -----------------------------------------------------------
XFB1  VDD  TOPB   PB   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XGB1  VDD  TSENSE NB   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XGB2  VDD  TSENSE NB   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XFB2  VDD  TOPB   PB   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XGB3  VDD  TSENSE NB   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XFB3  VDD  TOPB   PB   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XFB4  VDD  TOPB   PB   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XGB4  VDD  TSENSE NB   VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XKB1  PB   NF     KB1  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XKB2  KB1  NF     KB3  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XKB3  NB   NF     KB2  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XKB4  KB2  NF     KB4  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=20  ad=0.58  as=0.58  pd=4.58 ps=4.58
XWB1  KB3  VDD    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
XWB2  KB4  S2     VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
XCHBa  PB   VSS           sky130_fd_pr__cap_mim_m3_1   w=22.5 l=22.5
XCHBb  PB   VSS           sky130_fd_pr__cap_mim_m3_1   w=22.5 l=22.5
XCHBc  PB   VSS           sky130_fd_pr__cap_mim_m3_1   w=22.5 l=22.5
XCHBd  PB   VSS           sky130_fd_pr__cap_mim_m3_1   w=22.5 l=22.5

*---- VBE followers ------------------------------------------------------------
* PMOS, each in its own n-well on its source, so VBE (0.45 V hot) lands near 1.3 V.
* Sources at 1.5 times the NMOS sinks' current: only they charge PV after power-up.
XFV1  VSS  VBE    PV   PV  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=8   ad=2.9   as=2.9   pd=20.58 ps=20.58
XGV1  VSS  TSENSE NV   NV  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=8   ad=2.9   as=2.9   pd=20.58 ps=20.58
XGV2  VSS  TSENSE NV   NV  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=8   ad=2.9   as=2.9   pd=20.58 ps=20.58
XFV2  VSS  VBE    PV   PV  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=8   ad=2.9   as=2.9   pd=20.58 ps=20.58
XGV3  VSS  TSENSE NV   NV  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=8   ad=2.9   as=2.9   pd=20.58 ps=20.58
XFV3  VSS  VBE    PV   PV  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=8   ad=2.9   as=2.9   pd=20.58 ps=20.58
XFV4  VSS  VBE    PV   PV  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=8   ad=2.9   as=2.9   pd=20.58 ps=20.58
XGV4  VSS  TSENSE NV   NV  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=8   ad=2.9   as=2.9   pd=20.58 ps=20.58
XKV1  PV   PF     KV1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=3    l=20  ad=0.87  as=0.87  pd=6.58 ps=6.58
XKV2  KV1  PF     KV3  VDD sky130_fd_pr__pfet_g5v0d10v5 w=3    l=20  ad=0.87  as=0.87  pd=6.58 ps=6.58
XKV3  NV   PF     KV2  VDD sky130_fd_pr__pfet_g5v0d10v5 w=3    l=20  ad=0.87  as=0.87  pd=6.58 ps=6.58
XKV4  KV2  PF     KV4  VDD sky130_fd_pr__pfet_g5v0d10v5 w=3    l=20  ad=0.87  as=0.87  pd=6.58 ps=6.58
XWV1  KV3  VSS    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
XWV2  KV4  SB0    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
* 6 pF, since the PMOS followers have the most gate area
XCHVa  PV   VSS           sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XCHVb  PV   VSS           sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XCHVc  PV   VSS           sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XCHVd  PV   VSS           sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5

*---- mux ----------------------------------------------------------------------
* While off, INP is parked on PV and INN at VSS, so that the pair always leaves off
* with INN below INP: the INP side then keeps conducting and its gate charge
* moves by tens of mV, not by the whole step.
XTAPN PA   S1  INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTAPP PA   SB1 INP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTANN NA   S1  INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTANP NA   SB1 INN VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTBPN PB   S2  INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTBPP PB   SB2 INP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTBNN NB   S2  INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTBNP NB   SB2 INN VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTVPN PV   S0  INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTVPP PV   SB0 INP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTKN  PV   BENB INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTKP  PV   BEN  INP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTLN  INN  BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTVNN NV   S0  INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTVNP NV   SB0 INN VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- bias, 1 uA, on with BEN --------------------------------------------------
XMPB  PBS  PBS  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
XRB   PBS  RBN  VSS     sky130_fd_pr__res_xhigh_po   w=0.35 l=440 $ 2.9 MOhm
XMSW  RBN  BEN  NBS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB  NBS  NBS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
* off clamps
XMCPB PBS  BEN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCNB NBS  BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- first stage --------------------------------------------------------------
XP1a  O1   INP  TS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XN1a  D    INN  TS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XN1b  D    INN  TS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XP1b  O1   INP  TS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XP1c  O1   INP  TS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XN1c  D    INN  TS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XN1d  D    INN  TS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XP1d  O1   INP  TS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=6    l=8   ad=1.74  as=1.74  pd=12.58 ps=12.58
XMT   TS   NBS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58
* L 20 puts the load in strong inversion, so its mismatch reaches TOUT at about
* a third. W 8 brings D closer to O1, which sits at XPO's gate voltage, and so cuts
* the systematic error from 0.9 to 0.6 mV at ff_hot.
XMD   D    D    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8    l=20  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMO   O1   D    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8    l=20  ad=2.32  as=2.32  pd=16.58 ps=16.58
* off clamp, long to limit its pull through Cc
XMCO  O1   BEN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10  ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- second stage -------------------------------------------------------------
XSP   PS   BENB   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64  as=4.64  pd=32.58 ps=32.58
XPO   TOUT O1     PS  VDD sky130_fd_pr__pfet_g5v0d10v5 w=32  l=2   ad=9.28  as=9.28  pd=64.58 ps=64.58
XNO   TOUT NBS    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58

*---- compensation -------------------------------------------------------------
XCCa  O1   CZ            sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XCCb  O1   CZ            sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XCCc  O1   CZ            sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XCCd  O1   CZ            sky130_fd_pr__cap_mim_m3_1   w=27.5 l=27.5
XRZ   CZ   TOUT VSS      sky130_fd_pr__res_xhigh_po   w=0.35 l=15

*---- off-state pull-down ------------------------------------------------------
* saturated near 25 uA, so the load drains without a surge
XNPD  TOUT BENB   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8   ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bowref_tbuf
