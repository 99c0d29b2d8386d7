#!/usr/bin/env python3
"""Generate spice/bowref_trim.spice: the bowref trim ladder, its PMOS tap tree,
and the output resistors R2 and R3.

    python3 scripts/gen_trim.py [--rtap16 65.7e3] [--x 0.0068] [--r2 31.5e3]
                                [--r3 2.2e6] [--out spice/bowref_trim.spice]

The law: Rtap(n) = Rtap16 / (1 + x (n - 16)), n = 0..31, Rtap = resistance from
tap n down to TOPB, so 1/Rtap (the PTAT current) moves x * I16 per code.
Tap 0 is XB itself; the segment between taps n and n+1 is Rtap(n) - Rtap(n+1);
below tap 31 sits the matching-critical resistor RLO = Rtap(31).

Every res_xhigh_po device is R = 2 Rhead + Rbody (kit model, continuous set):
    weff  = w - 0.056,  leff = l - 0.0592            (um)
    Rhead = 188.2 / (weff + 1.41)                    (w >= 0.69), tc1 -4.3e-4, tc2 -1.3e-5
    Rbody = rs leff / weff,  rs = 2000 ohm/sq,       tc1 -1.47e-3 - 5e-7 rs, tc2 2.7e-6
    Rbody x fsub(V(sub, r1)),  fsub = (1.2 + 0.04126 tanh(8.697e-3 (2 V + 39.86)))
                                       / (1.2 + 0.04126 tanh(8.697e-3 * 39.86))
The generator solves l for each device so that its total R (heads, temperature
at T_LAW, substrate term at its r1 voltage with TOPB at VTOPB) is the target.
"""
import argparse
import math

# ---- design parameters -------------------------------------------------------
RTAP16 = 65.2e3     # ohm, tap 16 to TOPB: sets I16 = 4 VT ln24 / Rtap16 = 5.04 uA, so that
                    #    VREF(code 16) = 1.200 V at tt with no R3 (doc/notes.md, "R3")
X = 0.0068          # fractional 1/Rtap step per code (0.68 % of I16)
R2 = 31.5e3         # ohm, VREF to QCE (3I through R2 is the PTAT part of VREF)
R3 = 0.0            # ohm, VREF to VSS; 0 = left out. With the kit's resistor tc restored the
                    #    bracket's zero-slope voltage is 1.19 V, below 1.200 V, so no shunt
                    #    helps the tempco (doc/notes.md, "R3")
NCODE = 32

# ---- layout choices ------------------------------------------------------------
W_SEG = 20.0        # um, segments 370-560 ohm: wide so l is 3.6-5.5 um and heads are ~4 %
W_MATCH = 8.0       # um, RLO and R2 (matching-critical): same width, each >= 750 um2
N_LO = 4            # RLO in 4 series units (~14.9k each), R2 in 2 (~15.75k): near-equal units
N_R2 = 2
W_R3 = 1.0          # um, R3 is large and not matching-critical: narrow, 200k units
R3_UNIT = 200e3
W_SW = 16.0         # um, tap-tree PMOS: 5 in series about 6.5k at 1.4 V source, 0 V gate (under
                    #    10k); not wider: each off switch couples VDD into XB through its
                    #    gate-to-well capacitance, which costs PSRR (W=40 gave 55.0 dB at ss_cold)
L_SW = 0.5          # um, minimum L for lowest Ron (no DC current, so no need for more)

# ---- model constants (sky130 continuous res_xhigh_po) -----------------------
RS = 2000.0
T_LAW = 27.0        # C: the law is set at the trim temperature
TNOM = 27.0        # C: ngspice runs the kit's R models at the global TNOM (27 C); the .model's
                    #    tnom = 25 is not honoured (checked: w=8 l=59.48 reads 15000 ohm at 27 C)
VTOPB = 2.5         # V: TOPB bias for the substrate term (bench value; the core's is 2.4-2.7 V)
VQCE = 0.65         # V: QCE bias, R2's r1 end
TC1B, TC2B = -1.47e-3 - 5e-7 * RS, 2.7e-6
TC1H, TC2H = -4.3e-4, -1.3e-5


def fsub(v_r1):
    """Substrate voltco factor of the body, sub at 0 V, r1 at v_r1."""
    s = lambda v: 1.2 + 41.26e-3 * math.tanh(8.697e-3 * (min(2 * v, 24) + 39.86))
    return s(-v_r1) / s(0.0)


def rhead(w):
    return 188.2 / (w - 0.056 - 0.0672 * max(0.69 - w, 0) + 1.41)


def length_for(r_target, w, v_r1):
    """l (um) such that the device reads r_target at T_LAW with r1 at v_r1."""
    dt = T_LAW - TNOM
    fh = 1 + TC1H * dt + TC2H * dt * dt
    fb = 1 + TC1B * dt + TC2B * dt * dt
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    rbody = (r_target - 2 * rhead(w) * fh) / (fb * fsub(v_r1))
    if rbody <= 0:
        raise SystemExit("target %.1f ohm too small for w=%.2f" % (r_target, w))
    return 0.0592 + rbody * weff / RS


def sw_line(name, d, g, s, b, why):
    w = W_SW
    a = w * 0.29
    p = 2 * (w + 0.29)
    return ("X%s %s %s %s %s sky130_fd_pr__pfet_g5v0d10v5 w=%g l=%g ad=%.4g as=%.4g pd=%.4g ps=%.4g $ %s"
            % (name, d, g, s, b, w, L_SW, a, a, p, p, why))


def res_line(name, a, b, w, l, why):
    return "X%s %s %s VSS sky130_fd_pr__res_xhigh_po w=%g l=%.4f $ %s" % (name, a, b, w, l, why)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--rtap16", type=float, default=RTAP16)
    ap.add_argument("--x", type=float, default=X)
    ap.add_argument("--r2", type=float, default=R2)
    ap.add_argument("--r3", type=float, default=R3)
    ap.add_argument("--out", default="spice/bowref_trim.spice")
    a = ap.parse_args()

    rtap = [a.rtap16 / (1 + a.x * (n - 16)) for n in range(NCODE)]
    tap = ["XB"] + ["tap%d" % n for n in range(1, NCODE)]
    out = []
    o = out.append
    o("* bowref_trim: trim ladder, 5-bit PMOS tap tree, R2 and R3 of the bowref reference.")
    o("* GENERATED by scripts/gen_trim.py -- do not edit by hand. Regenerate from the project root with:")
    o("*   python3 scripts/gen_trim.py --rtap16 %g --x %g --r2 %g --r3 %g"
      % (a.rtap16, a.x, a.r2, a.r3))
    o("* Ports: XB TOPB T VREF QCE T4..T0 TB4..TB0 VDD VSS")
    o("*   XB     top of the ladder (= tap 0); core branch B4's current I enters here")
    o("*   TOPB   bottom of the ladder (stack B's top emitter); I leaves here")
    o("*   T      selected tap, to the error amplifier's gate (no DC current)")
    o("*   VREF, QCE  R2 from VREF to QCE, R3 from VREF to VSS")
    o("*   T4..T0 trim code, TB4..TB0 its complement (0/VDD); a tree PMOS is on with its gate low")
    o("*   VDD    unused here (tree wells sit on XB); kept so the macro's port list is one shape")
    o("* Law: Rtap(n) = Rtap16 / (1 + x (n - 16)), Rtap16 = %.1f k, x = %g, so I = 4 VT ln24 / Rtap"
      % (a.rtap16 / 1e3, a.x))
    o("*   rises x * I16 per code. Code 0 = XB (largest Rtap, %.2f k), code 31 = tap31 (%.2f k)."
      % (rtap[0] / 1e3, rtap[31] / 1e3))
    o("* Each device's l is solved for its kit resistance at %g C with heads (188.2/(w-0.056+1.41)"
      % T_LAW)
    o("*   ohm each), body tc and the substrate term at TOPB = %g V; targets hold to < 0.01 %%." % VTOPB)
    o("* Tree: bit 0 at the leaves, bit 4 at the root; at level k the branch for bit=0 is gated by Tk,")
    o("*   the branch for bit=1 by TBk. PMOS only (a fully-on 5 V NMOS reads negative thermal noise")
    o("*   in this kit's .noise); n-wells on XB, the highest ladder node, so no junction forward-biases.")
    o(".subckt bowref_trim XB TOPB T VREF QCE T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 VDD VSS")
    o("")
    o("* ---- ladder segments, tap n to tap n+1 (W=%g: l 3.6-5.5 um, heads ~4 %% of a segment)" % W_SEG)
    for n in range(NCODE - 1):
        rseg = rtap[n] - rtap[n + 1]
        v_r1 = VTOPB + 5e-6 * rtap[n + 1]   # its lower end, where r1 sits
        l = length_for(rseg, W_SEG, v_r1)
        o(res_line("RS%d" % n, tap[n], tap[n + 1], W_SEG, l,
                   "segment %d-%d: %.1f ohm = Rtap%d - Rtap%d" % (n, n + 1, rseg, n, n + 1)))
    o("")
    o("* ---- RLO: tap 31 to TOPB, %.2f k; matching-critical against R2: %d units of W=%g"
      % (rtap[31] / 1e3, N_LO, W_MATCH))
    nodes = ["tap31"] + ["lo%d" % i for i in range(1, N_LO)] + ["TOPB"]
    area = 0.0
    for i in range(N_LO):
        v_r1 = VTOPB + 5e-6 * rtap[31] * (N_LO - 1 - i) / N_LO
        l = length_for(rtap[31] / N_LO, W_MATCH, v_r1)
        area += W_MATCH * l
        o(res_line("RLO%d" % i, nodes[i], nodes[i + 1], W_MATCH, l,
                   "RLO unit %d: %.1f ohm; same W as R2 units so the ratio R2/Rtap tracks"
                   % (i, rtap[31] / N_LO)))
    o("* RLO poly area %.0f um2 (>= 750 um2: ratio mismatch sigma ~%.2f %%)" % (area, 4.64 / math.sqrt(area)))
    o("")
    o("* ---- R2: VREF to QCE, %.2f k in %d units of W=%g" % (a.r2 / 1e3, N_R2, W_MATCH))
    nodes = ["VREF"] + ["r2m%d" % i for i in range(1, N_R2)] + ["QCE"]
    area = 0.0
    for i in range(N_R2):
        v_r1 = VQCE + 15e-6 * a.r2 * (N_R2 - 1 - i) / N_R2
        l = length_for(a.r2 / N_R2, W_MATCH, v_r1)
        area += W_MATCH * l
        o(res_line("R2_%d" % i, nodes[i], nodes[i + 1], W_MATCH, l,
                   "R2 unit %d: %.1f ohm; 3I through R2 sets the PTAT part of VREF" % (i, a.r2 / N_R2)))
    o("* R2 poly area %.0f um2 (>= 750 um2)" % area)
    o("")
    n3 = max(1, int(round(a.r3 / R3_UNIT))) if a.r3 > 0 else 0
    if n3:
        o("* ---- R3: VREF to VSS, %.3f M in %d units of W=%g (not matching-critical: narrow, long)"
          % (a.r3 / 1e6, n3, W_R3))
    else:
        o("* ---- R3: left out (--r3 0): VREF is the bracket VEB(QC) + 3 I R2 itself")
    nodes = ["VREF"] + ["r3m%d" % i for i in range(1, n3)] + ["VSS"]
    for i in range(n3):
        v_r1 = 1.2 * (n3 - 1 - i) / n3
        l = length_for(a.r3 / n3, W_R3, v_r1)
        o(res_line("R3_%d" % i, nodes[i], nodes[i + 1], W_R3, l,
                   "R3 unit %d: %.1f k; W=1 keeps the 2.2 M compact" % (i, a.r3 / n3 / 1e3)))
    o("")
    o("* ---- 5-level PMOS tap tree (W=%g L=%g: Ron about 1.3k per level with 1.4 V source)"
      % (W_SW, L_SW))
    level = tap[:]
    for k in range(5):
        nxt = []
        for m in range(len(level) // 2):
            node = "T" if len(level) == 2 else "n%d_%d" % (k + 1, m)
            o(sw_line("M%d_%d0" % (k, m), node, "T%d" % k, level[2 * m], "XB",
                      "bit%d=0 branch: on when T%d low; min L, wide for Ron" % (k, k)))
            o(sw_line("M%d_%d1" % (k, m), node, "TB%d" % k, level[2 * m + 1], "XB",
                      "bit%d=1 branch: on when TB%d low" % (k, k)))
            nxt.append(node)
        level = nxt
    o("")
    o(".ends bowref_trim")
    with open(a.out, "w") as f:
        f.write("\n".join(out) + "\n")
    print("wrote %s: Rtap0 %.1f, Rtap16 %.1f, Rtap31 %.1f ohm" % (a.out, rtap[0], rtap[16], rtap[31]))


if __name__ == "__main__":
    main()
