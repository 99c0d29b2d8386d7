#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# gen_logic5.py  netlist writer of the 5 V control logic
#-------------------------------------------------------------------------------
import os

L = []
def dev(kind, name, d, g, s, b, w, l, why=None):
    a = w * 0.29; p = 2 * (w + 0.29)
    L.append("X%s %s %s %s %s sky130_fd_pr__%sfet_g5v0d10v5 w=%g l=%g ad=%.4g as=%.4g pd=%.4g ps=%.4g"
             % (name, d, g, s, b, kind, w, l, a, a, p, p) + (" $ " + why if why else ""))
def n(*a): dev("n", *a)
def p(*a): dev("p", *a)
def c(t): L.append(t)

#---- gates, the note on their first device ------------------------------------
# The 5 V PMOS is about 2.5 times weaker than the NMOS, so gates are NMOS 1 PMOS 2
# at minimum L.
WN, WP, LL = 1.0, 2.0, 0.5
def inv(name, a, y, why=None, wn=WN, wp=WP, vdd="VDD", ll=LL):
    p("P" + name, y, a, vdd, vdd, wp, ll, why)
    n("N" + name, y, a, "VSS", "VSS", wn, ll)
def nand2(name, a, b, y, why=None, wn=WN, wp=WP):
    p("P%sa" % name, y, a, "VDD", "VDD", wp, LL, why)
    p("P%sb" % name, y, b, "VDD", "VDD", wp, LL)
    n("N%sa" % name, y, a, "%s_x" % name, "VSS", wn, LL)
    n("N%sb" % name, "%s_x" % name, b, "VSS", "VSS", wn, LL)
def and2(name, a, b, yb, y):
    nand2(name, a, b, yb)
    inv(name, yb, y)
def nand3(name, a, b, cc, y):
    for i, g in enumerate((a, b, cc)):
        p("P%s%d" % (name, i), y, g, "VDD", "VDD", WP, LL)
    n("N%s0" % name, y, a, name + "_x1", "VSS", WN, LL)
    n("N%s1" % name, name + "_x1", b, name + "_x2", "VSS", WN, LL)
    n("N%s2" % name, name + "_x2", cc, "VSS", "VSS", WN, LL)
def nor2(name, a, b, y):
    p("P%sa" % name, name + "_x", a, "VDD", "VDD", 2 * WP, LL)
    p("P%sb" % name, y, b, name + "_x", "VDD", 2 * WP, LL)
    n("N%sa" % name, y, a, "VSS", "VSS", WN, LL)
    n("N%sb" % name, y, b, "VSS", "VSS", WN, LL)
def rule(title):
    c(("*---- %s " % title).ljust(80, "-"))

#---- netlist ------------------------------------------------------------------
rule("VDDL good, trips at VDD/4")
c("* Four equal PMOS diodes, each in its own n-well on its source, give VDD/4 at any")
c("* process corner.")
p("PDV1", "vd1", "vd1", "VDD", "VDD", 0.5, 20, "2-130 nA over corners")
p("PDV2", "vd2", "vd2", "vd1", "vd1", 0.5, 20)
p("PDV3", "VREFL", "VREFL", "vd2", "vd2", 0.5, 20)
p("PDV4", "VSS", "VSS", "VREFL", "VREFL", 0.5, 20)
c("* Comparator without a tail. Both NMOS stacks sit under cascodes at VDD/2, so only")
c("* the mirror's CLM leaves an offset (+12 mV tt, +57 mV ff_hot).")
n("NCC2", "cm", "vd2", "cs0", "VSS", 0.42, 4)
n("NCC1", "Y", "vd2", "cy0", "VSS", 0.42, 4)
for i in range(2):
    n("NC2_%d" % i, "cs%d" % i, "VREFL", "cs%d" % (i + 1) if i < 1 else "VSS", "VSS", 0.42, 20,
      "15 nA ss_cold, 0.3 uA ff_hot" if i == 0 else None)
for i in range(2):
    n("NC1_%d" % i, "cy%d" % i, "VDDL", "cy%d" % (i + 1) if i < 1 else "VSS", "VSS", 0.42, 20)
p("PCM2", "cm", "cm", "VDD", "VDD", 0.42, 8, "L=8 for CLM offset under 20 mV")
p("PCM1", "Y", "cm", "VDD", "VDD", 0.42, 8)
inv("VG", "Y", "VDDLG", "long, limits crowbar while Y slews", 0.42, 0.42, ll=2)
c("")
rule("READY = RUN & EN & VDDLG")
nand3("RY", "RUN", "EN", "VDDLG", "READYB")
inv("RY", "READYB", "READY")
c("")
rule("READYD, READY delayed about 5 us")
c("* The charge current stops once D reaches VDD, so the delay draws no static current.")
p("PDE", "dp0", "READYB", "VDD", "VDD", 1, 0.5)
for i in range(8):
    p("PDL%d" % i, "dp%d" % (i + 1) if i < 7 else "D", "VSS", "dp%d" % i, "VDD", 0.42, 20,
      "0.42/160 in all, about 0.3 uA" if i == 0 else None)
n("NDD", "D", "READYB", "VSS", "VSS", 2, 0.5, "clears at once")
c("XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF")
c("* Schmitt trigger on D, then a tapered buffer. READYD drives only the three override")
c("* gates, so they switch on its one fast edge; PZ and CZ hang on their own copy READYZ,")
c("* since CZ on READYD slowed the top of its edge.")
p("PST1", "st_p", "D", "VDD", "VDD", 1, 0.5)
p("PST2", "DSB", "D", "st_p", "VDD", 1, 0.5)
n("NST2", "DSB", "D", "st_n", "VSS", 1, 0.5)
n("NST1", "st_n", "D", "VSS", "VSS", 1, 0.5)
p("PST3", "VSS", "DSB", "st_p", "VDD", 1, 0.5)
n("NST3", "VDD", "DSB", "st_n", "VSS", 1, 0.5)
nor2("RD", "READYB", "DSB", "rd0")
inv("RD1", "rd0", "READYDB", None, 2.0, 4.0)
inv("RD2", "READYDB", "READYD", "twice the drive of its load, 50 to 80 ps edges", 6.0, 12.0)
inv("RDZ", "READYDB", "READYZ")
c("")
rule("overrides, gated by READYD")
and2("OV", "C7", "READYD", "OVRB", "OVR")
and2("S1", "C6", "READYD", "SEL1B", "SEL1")
and2("S0", "C5", "READYD", "SEL0B", "SEL0")
c("")
rule("trim mux, Tk = OVR ? Ck : TRIMk")
for k in range(5):
    ck = "C%d" % k
    nand2("MA%d" % k, ck, "OVR", "ma%d" % k)
    nand2("MB%d" % k, "TRIM%d" % k, "OVRB", "mb%d" % k)
    nand2("MT%d" % k, "ma%d" % k, "mb%d" % k, "T%d" % k, "2x for 1 pF of tree gates" if k == 0 else None, 2.0, 4.0)
    inv("TB%d" % k, "T%d" % k, "TB%d" % k, None, 2.0, 4.0)
c("")
rule("test-mux select")
for k, (a, b) in enumerate((("SEL1B", "SEL0"), ("SEL1", "SEL0B"), ("SEL1", "SEL0"))):
    nand2("D%d" % k, a, b, "SB%d" % k)
    inv("D%d" % k, "SB%d" % k, "S%d" % k)
nand2("DB", "SEL1B", "SEL0B", "BEN")
c("")
rule("power-down")
inv("EB", "EN", "EN_B", "2x for the core's gates", 2.0, 4.0)
c("")
rule("RSTN_L, VDDL domain")
c("* RSTN_L follows READYD (as READYZ), not READY, because READY rises at VDD 3.7 to 4 V")
c("* on a 10 us ramp while the core already runs. READYZ reaches the VDDL side only through")
c("* PZ, which passes it above VDDL + |VTP| (about 2.8 V): after a short power cycle the 5 V")
c("* nodes keep charge, and READYZ follows VDD up to about 1.5 V before READYB takes over.")
p("PZ", "Z", "VDDL", "READYZ", "VDD", 1, 0.5, "gate on VDDL")
n("NZK", "Z", "XL", "VSS", "VSS", 0.42, 4, "keeper; PZ overpowers it 10 to 1")
n("NZD", "Z", "READYDB", "VSS", "VSS", 1, 0.5, "drains Z as READYD falls")
c("XCZ Z VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ against VDDL coupling through PZ's gate")
c("XCXL XL VDDL sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ XL rises with VDDL whatever charge it kept")
p("PXL", "XL", "Z", "VDDL", "VDDL", 1, 0.5, "own VDDL well")
n("NXL", "XL", "Z", "VSS", "VSS", 1, 0.5)
inv("RL", "XL", "RSTN_L", "PMOS well on VDDL", 1.0, 2.0, vdd="VDDL")
c("XRRL RSTN_L VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1340 $ 9.4 MOhm: RSTN_L keeps no charge while the supplies are off")

hdr = """*-------------------------------------------------------------------------------
* bowref_logic5.spice  5 V control logic, static CMOS
*-------------------------------------------------------------------------------
* generated by python3 scripts/gen_logic5.py, do not edit
.subckt bowref_logic5 VDD VSS VDDL EN RUN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 C7 C6 C5 C4 C3 C2 C1 C0
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 S2 S1 S0 SB2 SB1 SB0 BEN EN_B RSTN_L
"""
open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice", "bowref_logic5.spice"), "w").write(hdr + "\n".join(L) + "\n.ends bowref_logic5\n")
print(len([x for x in L if x.startswith("X")]), "devices")
