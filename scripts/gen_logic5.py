#!/usr/bin/env python3
# Generator of spice/bowref_logic5.spice: the 5 V logic's netlist, written as gate functions
# (inv, nand2, nor2 ...) so that each gate's transistors and sizes stay consistent.
# Run from the project's root: python3 scripts/gen_logic5.py
import os

L = []
def dev(kind, name, d, g, s, b, w, l, why):
    a = w * 0.29; p = 2 * (w + 0.29)
    L.append("X%s %s %s %s %s sky130_fd_pr__%sfet_g5v0d10v5 w=%g l=%g ad=%.4g as=%.4g pd=%.4g ps=%.4g"
             % (name, d, g, s, b, kind, w, l, a, a, p, p) + (" $ " + why if why else ""))
def n(*a): dev("n", *a)
def p(*a): dev("p", *a)
def c(t): L.append(t)
WN, WP, LL = 1.0, 2.0, 0.5
def inv(name, a, y, why, wn=WN, wp=WP, vdd="VDD", ll=LL):
    p("P" + name, y, a, vdd, vdd, wp, ll, why + " (pull-up)")
    n("N" + name, y, a, "VSS", "VSS", wn, ll, why + " (pull-down)")
def nand2(name, a, b, y, why, wn=WN, wp=WP):
    p("P%sa" % name, y, a, "VDD", "VDD", wp, LL, why)
    p("P%sb" % name, y, b, "VDD", "VDD", wp, LL, why)
    n("N%sa" % name, y, a, "%s_x" % name, "VSS", wn, LL, why + ", series pair")
    n("N%sb" % name, "%s_x" % name, b, "VSS", "VSS", wn, LL, why + ", series pair")
def and2(name, a, b, yb, y, what):
    # y = a & b, with its complement yb: a min-size nand2 and its buffer
    nand2(name, a, b, yb, what + " gate; min size")
    inv(name, yb, y, what + " buffer; min size")
def nand3(name, a, b, cc, y, why):
    for i, g in enumerate((a, b, cc)):
        p("P%s%d" % (name, i), y, g, "VDD", "VDD", WP, LL, why)
    n("N%s0" % name, y, a, name + "_x1", "VSS", WN, LL, why + ", series stack")
    n("N%s1" % name, name + "_x1", b, name + "_x2", "VSS", WN, LL, why + ", series stack")
    n("N%s2" % name, name + "_x2", cc, "VSS", "VSS", WN, LL, why + ", series stack")
def nor2(name, a, b, y, why):
    p("P%sa" % name, name + "_x", a, "VDD", "VDD", 2 * WP, LL, why + ", series pair")
    p("P%sb" % name, y, b, name + "_x", "VDD", 2 * WP, LL, why + ", series pair")
    n("N%sa" % name, y, a, "VSS", "VSS", WN, LL, why)
    n("N%sb" % name, y, b, "VSS", "VSS", WN, LL, why)

c("* ---- VDDLG: VDDL-good detector, VDD domain. Trip where VDDL = VDD/4 (1.125-1.375 V over 4.5-5.5 V).")
c("* Divider: four identical diode-connected PMOS in series, each in its own n-well on its source, so all")
c("* four see the same current and VSB = 0: VREFL = VSG4 = VDD/4 by symmetry, whatever the process.")
p("PDV1", "vd1", "vd1", "VDD", "VDD", 0.5, 20, "divider 1/4: W/L 0.5/20 keeps it at 2-130 nA over corners; own well on source")
p("PDV2", "vd2", "vd2", "vd1", "vd1", 0.5, 20, "divider 2/4: same device, own n-well on vd1 (no body effect)")
p("PDV3", "VREFL", "VREFL", "vd2", "vd2", 0.5, 20, "divider 3/4: same device, own n-well on vd2")
p("PDV4", "VSS", "VSS", "VREFL", "VREFL", 0.5, 20, "divider 4/4: VSG = VDD/4 = VREFL; own n-well on VREFL")
c("* Comparator without tail: M2 (gate VREFL) sets I2, mirrored 1:1 by PCM1/PCM2 against M1 (gate VDDL);")
c("* Y falls when M1 out-sinks I2, i.e. VDDL > VREFL. Each side: a 2 x L=20 NMOS stack (40 um, I2 = 15-300 nA)")
c("* under an NMOS cascode gated at vd2 = VDD/2, so both stacks see the same VDS whatever Y does; what offset")
c("* is left comes from the mirror's CLM (Y vs cm): +12 mV tt, +57 mV ff_hot (static trip 1.137/1.263/1.432 V).")
n("NCC2", "cm", "vd2", "cs0", "VSS", 0.42, 4, "reference-side cascode: holds cs0 at VDD/2 - VGS")
n("NCC1", "Y", "vd2", "cy0", "VSS", 0.42, 4, "VDDL-side cascode: the same, so cy0 = cs0 at the trip")
for i in range(2):
    n("NC2_%d" % i, "cs%d" % i, "VREFL", "cs%d" % (i + 1) if i < 1 else "VSS", "VSS", 0.42, 20,
      "reference side, stack %d/2: W/L 0.42/40 sets I2 ~15 nA at ss_cold (speed), ~0.3 uA at ff_hot" % (i + 1))
for i in range(2):
    n("NC1_%d" % i, "cy%d" % i, "VDDL", "cy%d" % (i + 1) if i < 1 else "VSS", "VSS", 0.42, 20,
      "VDDL side, stack %d/2: the same device as the reference side (matched pair)" % (i + 1))
p("PCM2", "cm", "cm", "VDD", "VDD", 0.42, 8, "mirror diode: L=8 keeps CLM offset < 20 mV; small gate so cm settles in ~1 us at ss_cold")
p("PCM1", "Y", "cm", "VDD", "VDD", 0.42, 8, "mirror output: copies I2 into Y; same device as the diode")
inv("VG", "Y", "VDDLG", "VDDLG = not Y; L=2 W=0.42 limits crowbar while Y slews", 0.42, 0.42, ll=2)
c("")
c("* ---- READY = RUN & EN & VDDLG")
nand3("RY", "RUN", "EN", "VDDLG", "READYB", "READY nand3; min size")
inv("RY", "READYB", "READY", "READY buffer; min size")
c("")
c("* ---- READYD: READY delayed ~5 us. A long PMOS (gate at VSS) charges CD while READY is high; the")
c("* charge current stops by itself once D reaches VDD, so no static current. READYB discharges CD at once.")
p("PDE", "dp0", "READYB", "VDD", "VDD", 1, 0.5, "enable: on only while READY is high")
for i in range(8):
    p("PDL%d" % i, "dp%d" % (i + 1) if i < 7 else "D", "VSS", "dp%d" % i, "VDD", 0.42, 20,
      "charge resistor %d/8: W/L 0.42/160 total sets ~0.3 uA into CD (delay ~5 us at tt)" % (i + 1))
n("NDD", "D", "READYB", "VSS", "VSS", 2, 0.5, "discharge: empties CD within ns when READY falls")
c("XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ CD ~0.58 pF: the 0.42/160 PMOS charges it to the Schmitt trip in ~5 us at tt; c1 on VSS")
c("* Schmitt trigger on D (DSB = not D, with hysteresis against the slow ramp)")
p("PST1", "st_p", "D", "VDD", "VDD", 1, 0.5, "Schmitt pull-up, upper")
p("PST2", "DSB", "D", "st_p", "VDD", 1, 0.5, "Schmitt pull-up, lower")
n("NST2", "DSB", "D", "st_n", "VSS", 1, 0.5, "Schmitt pull-down, upper")
n("NST1", "st_n", "D", "VSS", "VSS", 1, 0.5, "Schmitt pull-down, lower")
p("PST3", "VSS", "DSB", "st_p", "VDD", 1, 0.5, "Schmitt feedback: lowers the falling trip")
n("NST3", "VDD", "DSB", "st_n", "VSS", 1, 0.5, "Schmitt feedback: raises the rising trip")
nor2("RD", "READYB", "DSB", "READYD", "READYD = READY & D-tripped; clears at once with READY")
c("")
c("* ---- overrides: OVR = C7 & READYD, SEL1 = C6 & READYD, SEL0 = C5 & READYD")
and2("OV", "C7", "READYD", "OVRB", "OVR", "OVR")
and2("S1", "C6", "READYD", "SEL1B", "SEL1", "SEL1")
and2("S0", "C5", "READYD", "SEL0B", "SEL0", "SEL0")
c("")
c("* ---- trim mux: Tk = OVR ? Ck : TRIMk (nand-nand), TBk = not Tk; each drives up to 16 tree gates (~1 pF)")
for k in range(5):
    ck = "C%d" % k
    nand2("MA%d" % k, ck, "OVR", "ma%d" % k, "bit %d test path; min size" % k)
    nand2("MB%d" % k, "TRIM%d" % k, "OVRB", "mb%d" % k, "bit %d fuse/pin path; min size" % k)
    nand2("MT%d" % k, "ma%d" % k, "mb%d" % k, "T%d" % k, "bit %d output: 2x so 1 pF of tree gates settles in ~10 ns" % k, 2.0, 4.0)
    inv("TB%d" % k, "T%d" % k, "TB%d" % k, "bit %d complement: 2x for the same load" % k, 2.0, 4.0)
c("")
c("* ---- test-mux select: S0 = SEL==01 (VBE), S1 = SEL==10 (TOPA), S2 = SEL==11 (TOPB), BEN = SEL!=00")
for k, (a, b) in enumerate((("SEL1B", "SEL0"), ("SEL1", "SEL0B"), ("SEL1", "SEL0"))):
    nand2("D%d" % k, a, b, "SB%d" % k, "S%d decode; min size" % k)
    inv("D%d" % k, "SB%d" % k, "S%d" % k, "S%d buffer; min size" % k)
nand2("DB", "SEL1B", "SEL0B", "BEN", "BEN = SEL1 | SEL0; min size")
c("")
c("* ---- EN_B = not EN (core and amplifier power-down)")
inv("EB", "EN", "EN_B", "EN_B driver: 2x for the core's power-down gates", 2.0, 4.0)
c("")
c("* ---- RSTN_L, VDDL domain, from READYD: the port leaves reset only once its overrides count. READY")
c("* alone rises at VDD 3.7 to 4 V on a 10 us ramp, where the core already runs.")
c("* XL = not READYD on VDDL: its PMOS (source and n-well VDDL) is off when READYD is at VDD and on when")
c("* READYD is 0, which includes VDD absent: then XL = VDDL and RSTN_L = 0. Complementary, no static current.")
p("PXL", "XL", "READYD", "VDDL", "VDDL", 1, 0.5, "own VDDL well; gate 0/VDD")
n("NXL", "XL", "READYD", "VSS", "VSS", 1, 0.5, None)
inv("RL", "XL", "RSTN_L", "RSTN_L driver in the VDDL domain; PMOS well on VDDL", 1.0, 2.0, vdd="VDDL")

hdr = """* bowref_logic5: 5 V static CMOS control logic of the bowref reference (transistor level).
* GENERATED by scripts/gen_logic5.py -- do not edit by hand; edit the generator and rerun it.
* Ports: VDD VSS VDDL EN RUN TRIM4..TRIM0 C7..C0 T4..T0 TB4..TB0 S2..S0 SB2..SB0 BEN EN_B RSTN_L
*   EN, RUN, TRIM4..0   0/VDD inputs (TRIM from the fuse/pin word)
*   C7..C0              test-port latch, already level-shifted to 0/VDD: C7 = trim override,
*                       C6..C5 = test-mux select, C4..C0 = override trim code
*   T4..T0, TB4..TB0    trim code and complement (0/VDD) to the bowref_trim PMOS tree gates
*   S2..S0, SB2..SB0    test-mux selects (S0 VBE, S1 TOPA, S2 TOPB) and complements; BEN = any select
*   EN_B                not EN, the core and amplifier power-down
*   RSTN_L              test-port reset, 0/VDDL, low unless READYD (and low with VDD absent)
* Function: VDDLG = VDDL > VDD/4; READY = RUN & EN & VDDLG; READYD = READY delayed ~5 us (cleared at
* once); OVR = C7 & READYD, SEL = {C6,C5} & READYD; T = OVR ? C[4:0] : TRIM[4:0].
* Static current: divider + comparator 1-2 x I2 only (0.06 uA ss_cold, 0.24 tt, 0.69 ff_hot, worst state);
* every gate is complementary and the delay's charge path stops once D is at VDD. All devices g5v0d10v5; logic at min L = 0.5,
* NMOS W=1 / PMOS W=2 (the 5 V PMOS is ~2.5x weaker); no VDDL device sits in a VDD well.
.subckt bowref_logic5 VDD VSS VDDL EN RUN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 C7 C6 C5 C4 C3 C2 C1 C0
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 S2 S1 S0 SB2 SB1 SB0 BEN EN_B RSTN_L
"""
open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice", "bowref_logic5.spice"), "w").write(hdr + "\n".join(L) + "\n.ends bowref_logic5\n")
print(len([x for x in L if x.startswith("X")]), "devices")
