# bowref: design failures met, with cause and fix

One entry a failure, in the order met. Figures name the bench and corner that
made them (`signoff sim signoff/bowref.toml BENCH --corner C`, unless a block's
development bench is named).

## Core and loop

1. **Loop phase margin read 18 deg (tt).** Cause: the loop was broken at the
   amplifier's INP only, but INN = TOPA also moves with G (stack A's branches are
   in the loop), so the untouched INN path closed a second loop around the break.
   Fix: the loop bench takes the loop gain of the amplifier's difference,
   -(v(T) - v(TOPA)) / (v(TA) - v(TOPA)).
2. **Real phase margin 27 deg (tt), gain margin 4.5 dB.** Cause: a non-dominant pole
   near 230 kHz, the ladder tap's 86 kOhm (Rtap plus stack B's emitters) against the
   1280 um2 input pair's gate capacitance, under a 280 kHz crossover (amplifier tail
   5 uA, Cc 52 pF). Fix: tail halved to 2.5 uA (load W halved to keep its current
   density), Cc 62 pF, tap tree narrower (item 8): 69 deg at tt (loop).
3. **PSRR 55.0 dB at ss_cold** (55 required), unchanged when the crossover was raised
   25%, so not a loop-gain limit. Cause: the tap tree's off switches (W=40, gates at
   VDD) couple VDD into XB through their gate-to-well capacitance (wells on XB,
   about 2 pF); that current passes through the ladder like core current, the loop
   takes it out of branch B4, and MOUT, a copy of B4, carries the error to VREF.
   Fix: tree switches W=40 -> 16 (tree still 6.3 kOhm at ss_cold, trim_ladder):
   62.5 dB at ss_cold (psrr).
4. **R3 (the architecture's shunt from VREF) cannot set the silicon zero slope.**
   Cause: with the kit's resistor tc restored (tc1 = -2.47e-3/K), I = 4 VT ln24 / Rtap
   rises faster than T, VEB(QC) falls more slowly, and the bracket's zero-slope
   voltage drops from about 1.218 V (tc dropped, as ngspice runs the kit's body) to
   about 1.189 V (code sweeps of the bracket's box tempco, both resistor views, at tt).
   A shunt R3 only scales the bracket down, so below 1.200 V it can't help. Fix: R3
   left out; VREF is the bracket itself, trimmed to 1.200 V; Rtap16 65.7k -> 65.2k so
   that code 16 lands at 1.200 V. tempco (tc restored) 33.0 ppm/C at tt; the same
   bench with the tc zeroed, 48.6 ppm/C (tempco, tempco_notc at tt).
5. **VREF output branch noise.** Not a failure, a finding of the noise bench: the
   largest contributor is the single mirror unit B4 that feeds the ladder (9.4 uVrms
   of 16.9 at tt), then QA1, the amplifier pair and MOUT (noise at tt).

## Benches and the kit's resistor

6. **DC operating points failed** ("out of range for ^") in every deck that needs one
   (psrr, loop, noise). Cause: res_xhigh_po's body is a behavioural resistor whose value
   is a function of its own voltage, squared; Newton steps send it out of range.
7. **Transients of the whole reference stopped at random** with "timestep too small"
   (trim sweep at code edges, tempco at 20 C during the ramp, power-up at READYD),
   at tree body nodes, pnps or logic nodes. gmin 1e-10, gear integration, slower tree
   drivers (L=4) and rshunt did not cure it; the same decks with the resistor's body
   made linear ran every time. Fix for 6 and 7 (and for the missing tc and thermal
   noise of that body): every bench of the whole reference runs through
   benches/linres_run.py, which gives the kit's resistor a linear body of the same
   value with the kit's tc and mismatch (benches/res_xhigh_po_linear.inc).
8. **Code stepping inside one transient** failed as in 7 even on the linear body's
   predecessor; the trim and tempco benches power up once per code instead.
9. **Noise contributions listed wrongly.** Cause: MOS contributions are named
   `device.part` in ngspice's summary, the script looked for `device_part`, so the
   MOS were left out of the top five. Fix: both separators.
10. **Start-up current printed negative.** Cause: i(VSU) of `VSU vdd vdd_su 0` is
    positive into the block; the deck negated it (found by the amplifier's designer).
11. **Saturation bench stopped at its first point.** Cause: the replicas' gates were
    tied to `xdut.xref.g`, a node that does not exist (G is bowref_analog's net
    `xdut.g`), so they floated. Fix: the right node names.
12. **Power-up bench's error count was never computed.** Cause: `>` in a .control
    `let` is an output redirection in ngspice. Fix: `gt` and `lt`.
13. **Test-buffer current read 516 uA** through the macro's ground in the mux bench.
    Cause: the logic's and level shifters' ns switching spikes share that ground.
    Fix: the buffer's own current is held by its own bench (tbuf_func); the mux
    bench prints the ground peak for the datasheet only.

## Blocks (from their designers' development runs)

14. Amplifier keeper: a diode-connected keeper (gates on G) capped the gain near 51 dB;
    gated from the load diode it is a saturated 9 nA copy: 55 dB.
15. Amplifier noise 8.9 uVrms input-referred with a 40/4 pair; 160/8 pair, 50/20 loads:
    4.2 uVrms (amp_ol, before item 2 halved the load width).
16. Start-up release late (0.83 to 1.3 of final ISU current): RD x C(ISU) lag; a small
    sense device (2/1) and a 1 uA keeper brought it to 0.36 to 0.84, still above the
    plan's 0.5 at -40 C (startup_unit; pending).
17. Test buffer: off-clamps of minimum L dumped 66 uA through Cc; a source-side limiter
    cut gm2 and PM to 30 deg; the VBE pair's well on its tail coupled 39 fC into VBE;
    make-before-break of tail-gate switches shorted the bias line (27 to 32 fC). Fixes:
    long clamps, no series limiter (Miller-limited slewing), well on VDD, tail
    switches in the sources: worst 4.2 fC (tbuf_inject).
18. Trim ladder: Rtap16 read 0.5% high, because ngspice runs the kit's resistor at the
    global TNOM 27 C, not the model's tnom 25 C; gen_trim.py sizes at 27 C.
19. 5 V logic: VDDL-good trip 1.469 V at ff_hot (channel-length modulation in its
    mirror, L 4 -> 20); then 74 uA crowbar at ss_cold with VDDL absent (slow node
    coupled up at power-up; stack and mirror resized: 29 nA).
20. **Noise 16.9 uVrms at tt against the stretch 15.** Cause: the largest terms are
    the single mirror unit B4 that feeds the ladder (1/f 6.6, thermal 6.9 uVrms) and
    MOUT (three units, 2.9 each). Fix: B4's and MOUT's mains at the unit's W/L with 4x
    the area (80/16): 1/f amplitude halved, 15.9 uVrms at tt (noise). The rest is
    thermal (B4, the amplifier pair at 1.25 uA a side, the ladder's lower resistor)
    and QA1's 1/f, which more current or area would buy; the stretch row stays missed.
21. **Start-up pull released late** (0.64 of the final ISU current at ss_cold, plan
    0.25 to 0.50). Cause: the detector's resistor RD and ISU's capacitance lag the
    core's current ramp; the static trip is near 45% at -40 C. Sense resistor 14.2 ->
    18.9 MOhm (static trip near 30%): 0.60 at ss_cold, 0.48 at tt (startup_unit). Still
    open (signoff/pending); VREF does not overshoot.
22. **The tempco bench trimmed at the corner's temperature** (-40 C at ss_cold, 125 C
    at ff_hot), not at 27 C: the code search's `reset` re-reads the netlist and its
    `.temp`, which undoes the `option temp=27` set before the loop (seen in the first
    clean-clone CI run: ss_cold trimmed to code 17, VREF 1204.4 mV at 27 C). Fix: the
    temperature is set after every `reset`.

## Mismatch and the stacks

23. **The trimmed tempco spread over mismatch is far over 50 ppm/C** (own row
    tempco_mismatch, tt, 10 fixed-seed samples: 3 over, worst 251 ppm/C, sigma 72
    with one stack A unit a level). Cause: the kit's reference card documents an XTI
    sigma of 0.3 a unit, which benches/pnp_mismatch.inc now draws for every pnp; it
    tilts a junction's VEB by about +1.5 mV at -40 C and -2.9 mV at 125 C, and a trim
    at one temperature cannot remove a tilt. Drawing XTI on one group at a time (10
    samples each) gave stack A 50 ppm/C of sigma, stack B 27, QC 16. Not fixed: more
    units buy it back only as the square root of their number (two stack A units a
    level: sigma 50; four a level with 32 B and 8 QC: sigma 27, 3 of 10 still over),
    so the row stays open (signoff/pending). With the design as it stands (two a level),
    50 samples at tt give 18 over, worst 131 ppm/C, sigma 31 (`make tempco-mc`), and 10
    at ss_cold and at ff_hot 4 over each (`make mismatch-corners`). Note that the kit's combined card, the
    one the benches load, draws BF and IS for each instance with the same sigmas but
    ties XTI to the IS draw (5 x (1 + mm_is), sigma 0.011); under that card alone the
    spread would be about 27 times smaller. The first review read the Monte Carlo as
    holding no pnp mismatch at all; it held BF and IS.
24. **The bracket's zero slope sat at 1.189 to 1.191 V, under 1.200 V** (zero_slope_vref,
    tempco 28.5 to 34.0 ppm/C). Found while trying attempt 2 of item 23: with stack A at
    two units a level (stack B sixteen, so the area ratio stays 8) the zero slope moved
    to 1199.1 to 1199.2 mV and the nominal tempco to 6.7 to 8.7 ppm/C at the three
    corners (tempco, zeroslope; tt, ss_cold, ff_hot). Cause, as read from the kit's card
    and not isolated by a run of its own: a stack A unit at 15 uA runs where the card's
    injection and base-current terms bend its VEB(T) away from a stack B unit's at 5 uA,
    and the core row's excess over 4 kT/q ln 24 fell from 2.2 to 1.5 % at tt with the
    change (core_dvbe). Fix: stack A two units a level, stack B sixteen (80 pnp, 54,870
    um2 drawn against 50,724).

## Layout (first drawing of the core)

25. **A rebuild drew over the last build**: Magic loaded the top cell that the
    previous run had saved, and the core's sign-off showed VDD shorted to G, GC and
    other ports with thousands of DRC errors. Fix: layout/core.py empties its own
    folder (build/layout/core; each layout script has one) first.
26. **Via1 enclosure on the generator's stripes** (3,657 Magic via.5a errors): the
    metal1 stripes are 0.23 um wide, narrower than a via1 with its end enclosure. Fix:
    a 0.26 x 0.38 um metal1 patch at each via.
27. **HV n-well spacing** (nwell.8, 35 errors): PMOS guard rings 2.6 um apart left 1.65 um
    between n-wells against 2 um. Fix: a 3.0 um gap.
28. **The core row missed on the schematic** when first written as +-5 mV: the stacks
    sit 1.3 to 1.9 % above 4 kT/q ln 24 (the kit pnp's ideality and stack A's
    injection). Fix: the row is judged in percent (core_dvbe), with a window around
    the schematic's figures.

## Test buffer

29. **tbuf_loop read 34.9 deg at ss_cold with TOPB selected.** Cause: Newton, gmin and
    source stepping all failed, and ngspice silently took an unsettled transient
    operating point (TOUT 3.396 V against TOPB 3.126 V): the unselected pairs' tail nodes
    are held by leakage alone. A 300 us transient settles to within 0.4 mV, so a real
    DC point exists. Fix: the bench sets rshunt = 1e12 (phase margin at tt unchanged to
    0.001 deg) and checks each operating point (no current in the load capacitors, TOUT
    within 5 mV of its input, VREF within 0.1 V of 1.2 V), printing no figure otherwise.

## Two-stage amplifier and power-up

30. **A plain IBN copy as the second stage's sink left 21 to 26 deg of phase margin**
    (loop, every corner; crossover 200 to 270 kHz). Cause: IBN follows G, so the copy
    put a negative conductance of about 0.55 gm(unit) on G, cancelling most of gm2.
    Fix: a Widlar sink (XMN2 with 49 kOhm): 79 to 85 deg.
31. **A weak-inversion second-stage device (20/1, 80/1) left the reference off after
    the 10 us ramp** (idd at tt: VREF 0.165 V, 129.6 uA). Cause: its gate sat at G while
    the steady state needs about 0.25 V across Cc, so it acted as a diode holding G
    about 1 V below VDD. A core-current detector with a replica (stuck mid-rail, then a
    2.3 V overshoot) and a clamp on the stage-1 output (latched; one operating point at
    VREF 2.69 V) were tried and dropped. Fix: the device near the mirror unit's current
    density (14.4/3), so its gate sits within 0.1 V of G.
32. **The G clamp alone let VREF reach 1.43 V on a 10 ms ramp and 1.51 V on a brown-out
    to 3.5 V** (vref_ceiling, ss_cold). Cause: Cc wound up by about 1 V while the clamp
    held G, and the loop recovered only at the tail current over Cc. Fix: a second
    clamp (XMX) holds the stage-1 output at the load diode meanwhile: 1.201 V.
33. **The anti-windup device drained to G failed the operating point at ss_cold**
    (gmin and source stepping failed; psrr ran at VREF 0.89 V). Fix: its drain on the
    load diode; the operating point converges at every corner.
34. **The open-loop bench latched with its servo on INN** (gain -192 dB at 3.5 V common
    mode, tt): the servo also drove the clamps' gates. Fix: the servo drives INP.
35. **The kit's p-well diode (diode_pw2dn) for the clamps' isolated wells** gave 45 uA
    into G at the operating point and stopped amp_ol's transient ("timestep too
    small"). It is left out of the schematic; the well junction leaks towards VDD,
    which holds G up and helps the zero state.
36. **The zero-slope bench ran for an hour a corner** after the amplifier grew (its
    DC temperature sweep fell back to gmin stepping at every point). Cause: a DC
    point at a new temperature starts from the nodesets, and far from them Newton
    fails. Fix: the sweep runs in three temperature segments with nodesets moved to
    each, and with reltol 1e-6, since the default left VREF a few tenths of a mV off
    from point to point: 1.5 minutes for the three corners (zeroslope).
37. **RSTN_L rose at VDD 3.7 to 4.0 V, before the 10 us supply ramp ended**
    (reset_before_vdd, every corner: 1.62 to 1.98 V against 0.486, first clean-clone CI
    run after the two-stage amplifier). Cause: with the amplifier's clamps the core runs,
    and RUN and READY rise, at 27.2 to 28.5 us on the 20 to 30 us ramp; RSTN_L followed
    READY. Fix: RSTN_L follows READYD, READY delayed by 4 to 6 us, so the test port leaves
    reset only once its overrides count (powerup at tt: RSTN_L rises at 32.4 us, 6.8 uV
    before it). The powerup bench's forced window now ends at READYD's rise, which it
    reads, in place of RSTN_L's rise plus 2 us.
38. **The model's first pnp fit missed VEB by up to 260 uV** (model_pnp, tt), with a
    slope error that changed sign from -40 to 125 C. Cause: the fit had no reverse Early
    term and a fixed knee current; the kit's card has VAR = 4.3 V (about 18% on IC at
    0.65 V) and a knee that falls 0.25%/K. Fix: VAR and the knee's tc are fitted too:
    12 uV at most over 0.1 to 15 uA and -40 to 125 C.
39. **The model first agreed with the transistors within 0.48 mV only, rising with
    temperature** (tt). Cause: the stack ratio and the amplifier's offset were taken at
    the benches' 5 uA, while the loop runs 3.4 uA at -40 C and 8.8 uA at 125 C, and the
    ratio falls 0.1% and the offset moves 60 uV over that span (A runs at 18 times B's
    density, so the knee bends them apart). Fix: the core, amplifier and noise benches
    sweep their bias over the loop's span, and the model reads each figure at its own
    current: 0.05 mV at tt, 0.31 mV at worst (ff_hot, 125 C).
40. **The model's first noise estimate was 20.5 uVrms against 15.4 from .noise** (tt).
    Cause: every stack junction was given the pnp bench's whole VEB noise. In a
    junction above the bottom one the base flicker current returns through the emitter
    below, whose VEB moves the other way, so only the collector's shot noise is left;
    the .noise run shows it (16 stack B units at 1.45 uV, the other 48 at 0.25 to
    0.28 uV). Fix: the bottom junction of each stack and QC take the bench's density,
    the others shot noise: 15.1 uVrms at tt, 16.0 at ss_cold, 13.9 at ff_hot against
    .noise's 15.4, 16.0 and 14.6.

## Mixed-signal top

41. **RSTN_L pulsed high for about 0.1 us as VDD came back after a 20 us power
    cycle, VDDL already up** (power_sequence, last sequence: 1.81 V at tt with VDD at
    0.98 V, 1.63 V at ss_cold with VDD at 1.45 V, none at ff_hot; from a cold start it
    stays under 0.6 V). Cause: the 5 V logic keeps its charge with VDD at 0. CD holds D
    near 0.6 V, READYB sits below ground and the divider's VDD/2 node stays near 1.1 V,
    so READYD follows VDD up through 1 V and the VDDL inverter reads it high before
    READYB takes over. The register is cleared again as RSTN_L falls and C7..C5 and VREF
    do not move, but the port leaves reset with VDD absent. Tried first: XL's pull-down
    in series with an NMOS gated by VDD over a diode-connected NMOS removed the pulse
    (14 uV at tt) but let RSTN_L reach 1.03 V during VDDL's own ramp; an NMOS gated
    from the divider's VDD/2 node did not help, since that node is charged too. Fix:
    READYD reaches the VDDL side only through a PMOS whose gate is on VDDL (PZ), which
    passes it only above VDDL + |VTP|, about 2.8 V; READYD = 1.5 V at most while
    READYB catches up. Z has a keeper gated by XL and a drain gated by not READYD.
    Two leftovers of the same cycle then showed: RSTN_L kept 0.38 V with both supplies
    off and rose 0.28 V above VDDL on its ramp (0.82 V at ss_cold), and XL kept 0 V.
    XL now has 50 fF to VDDL, so it rises with VDDL, and RSTN_L has 9.4 MOhm to VSS
    (0.2 uA from VDDL while it is high). power_sequence: 0 errors at the three corners,
    RSTN_L at most 10 mV while VDD is absent; logic5_func: 0 errors, static current
    0.93 uA at ff_hot (was 0.69).
42. **The co-simulated test port never left time 0** (first run of the macro netlist).
    Cause: rtl/bowref_tport.sv carries no timescale, so Icarus counted whole seconds and
    d_cosim never advanced it. Fix: each deck compiles it with a default timescale of
    1 ns. A vvp that fails to load leaves C7..C0 at 0 without an error, so both benches
    require the port to answer a shifted word. A second transient after a reset hangs
    Icarus, so each deck holds one transient. The RTL clears on RSTN_L's falling edge
    and held X from time 0, so RSTN_L enters the register through a VDDL inverter and is
    inverted back: VDDL coming up with RSTN_L low is then a falling edge.
43. **The start-up pull still lets go after the core current has peaked** (startup_unit,
    ss_cold: 1.05 of the final ISU current; row startup_release, plan 0.25 to 0.50).
    Read from the run's waveforms: while the pull holds G down on the supply ramp, the
    core current rises from 20% to 110% of its final value in 0.5 us (7.99 to 8.49 us,
    VDD 3.6 to 3.8 V); the pull lets go at 8.45 us, and the current then falls back to
    55% before the amplifier brings it to its final value. The detector trips at
    V(ISU) = RD x ISU near the sense device's threshold (about 1.1 V at -40 C), so RD
    must be about 20 MOhm for a trip at 30%, and with the sense node's 40 fF (RD's own
    poly and the gate) that is a lag of 0.8 us, longer than the rise. Not fixed: VREF
    does not overshoot, and a slower rise would cost start-up time (37.9 us of 50 at
    ss_cold). Open in signoff/pending with the earlier attempts.

## Loop at G, the drawn amplifier and the drawn trim

44. **The loop bench overstated the margins** (loop, every corner: gain margin 13.2 to
    14.0 dB, phase margin 70.2 deg at ff_hot). Cause: it broke INP with one series
    source and divided by INP - INN, but INN is TOPA, inside the loop, so with INP
    opened the INN path stayed a closed loop. Fix: the loop is broken at G, which
    every path passes (the amplifier's output with Cc, keeper and clamp on one side,
    the mirror gates and the start-up pull on the other), by a voltage and a current
    injection combined by Middlebrook's formula. The first build then read 9.38 dB
    and 62.1 deg at ff_hot, 9.97 dB at ss_cold and 10.10 dB at tt.
45. **More Cc hardly raised the gain margin** (loop, ff_hot): 9 units of the old
    20.8 pF gave 10.3 dB, 12 gave 11.1, 14 gave 11.5; a lower pair tail (1.75 uA) left
    it at 9.4. Cause: above RZ's zero Cc is a short, and the loop gain there is about
    gm1 RZ gm2 / (2 pi f C(G)), set by G's capacitance. A lower RZ breaks the zero's
    cancellation of the G pole (RZ 24 um: 40 deg). Fix: CG, 22 pF of MIM from G to
    VDD, with RZ 44 -> 50 kOhm for the moved G pole: 13.1 dB at each corner on the
    schematic, 12.3 to 12.7 dB with the amplifier and trim drawn (phase margin 63.5 deg
    at ff_hot). With CG on the schematic the worst corners read: startup_time 37.9 ->
    37.8 us (ss_cold, -40 C), en_restart 26.1 -> 28.9 us, psrr and noise unchanged
    to 0.01 dB and 0.01 uVrms, zero_state 0.754 uA (ff_hot).
46. **The amplifier's pair failed latch-up spacing** (6 Magic LU.2 errors) with
    fingers of W 40. Cause: the middle of a finger was over 15 um from a p-tap. Fix:
    eight fingers of W 20 a device.
47. **The first LVS found Cc on neither G nor cz.** Cause: via3 was painted at 0.2 um,
    under Magic's 0.32 um via3, so no cut reached the GDS. Fix: 0.32 um.
48. **LVS counted the amplifier's end dummies as devices.** Cause: their drain and
    source share a net and their gate does not, and netgen keeps such devices. Fix:
    the dummies are in the schematic (XMDP1 to XMDP4, XMDL1, XMDL2).
49. **Splitting XM5 and XMN2 into fingers moved the amplifier** (amp_ol, tt, schematic:
    5.267 -> 5.404 uA, crossover 27.76 -> 28.89 kHz). Cause: the kit's models are
    binned by finger width. Fix: both stay single fingers.
50. **The extraction adds 6.5 pF from G to cz over the MIM array** (amp_ol, tt:
    crossover 27.76 -> 26.60 kHz). Cause: Magic's sky130A rules count metal4 over
    metal3 across each unit and take no shield from the top plate, so silicon is
    likely nearer the schematic. Not fixed: the loop rows are judged on the larger
    figure.
51. **The trim ladder could not be drawn** (segments w 20, RLO and R2 w 8; the kit
    draws res_xhigh_po at 0.35 to 5.73 um only). Fix: every segment and unit at
    5.73 um with the heads inside each segment's length (53 of about 440 Ohm);
    trimmed_error, the steps and the spans moved by under 0.01 mV at the three corners,
    on the schematic and on the extraction. untrimmed_sigma rose from 1.85 to 2.30 mV
    (tt, 50 samples), since RLO and R2 now have half their old area.
52. **The extraction named the resistor sky130_fd_pr__res_xhigh_po_5p73** (and _1p41 in
    the amplifier), which the linear-body swap missed. Fix: benches/cmdbench.py turns a
    width-named device into the plain name with its w before the swap; the trim's
    netlist uses the width name as drawn.
53. **The generator draws l on a 10 nm grid**, so every other 5 nm length came out
    5 nm long. Fix: scripts/gen_trim.py rounds l to 0.01 um.
54. **R2 in two units raised the tempco from 7.33 to 9.86 ppm/C** (tempco, tt). Cause:
    the short segments put more head resistance into Rtap than two long units put
    into R2, and the heads' tc is 2e-3/K above the body's. Fix: R2 in seven units,
    whose head share matches the one the zero slope was set with.
55. **The drawn trim's wiring costs the loop about 1 dB of gain margin** (loop, tt:
    13.4 -> 12.5 dB). Cause: 3.3 pF of wiring, 0.1 pF a tap and 0.63 pF on XB; removing
    each group in a copy of the extracted deck gave back 0.4 dB (taps), 0.4 dB (XB)
    and 0.13 dB (tree and T). Not fixed: 12.3 dB at worst stays above the 10 dB row;
    the fix would be leaves between their segments and one shared n-well for the tree.
56. **The test buffer's error over mismatch reached 54.7 mV** (tbuf_func, tt, worst of
    10 samples: VBE 54.7, TOPA 25.4, TOPB 27.2 mV, against 5). Cause: the pairs had
    2 and 4 um2 gates, the W2 L2 load had more gm than the pairs, so its mismatch
    reached the input 1.5 to 2 times over, and the W2 L4 fold sinks 3.3 times over.
    Fix: item 57.
57. **Larger g5v0d10v5 pairs moved 80 to 180 fC into the core nodes** (tbuf_inject;
    2 x W10 L10 put 111 fC into TOPA, 2 x W7 L2 17 fC with 6.3 mV of error). Cause: in
    the kit's model the 5 V nfet's gate-to-source capacitance stays near half of
    Cox W L deep into weak inversion, so the charge of an event grows with gate area
    (about 0.55 fC/um2 at 1 uA) while the offset falls as its square root; no g5v0d10v5
    size holds both 5 mV and 20 fC on TOPA. Fix: the three pairs are the kit's 5 V
    native nfet (nfet_05v0_nvt), which moves 6.1 fC where a W40 L2 g5v0d10v5 moves 43.6
    and matches at 6.0 mV um against 8.2: TOPA and TOPB pairs 2 x W10 L4 a side, VBE
    pair 2 x W5 L8 a side and no longer folded, load W4 L20. Worst of 10 samples at tt:
    1.83, 1.85 and 2.68 mV; charge 15.4, 8.5 and 10.5 fC at ff_hot; test_mux 12 uV.
    The specification's block list names g5v0d10v5 MOS; the native device is the one
    exception, in the test buffer's pairs alone.
58. **The VBE pair's fold sinks came on after its tail: 160 fC into VBE** (tbuf_inject,
    an intermediate design). Cause: FA and FB rose to 2.95 V before the long sinks,
    biased from a PB copy, conducted. Fix: the fold was removed (item 57).
59. **Fixed-seed draws follow the instance order.** Deleting one capacitor moved the
    VBE worst of 10 from 3.6 to 4.96 mV. Fix: the pairs are sized against the sigma
    estimated from the devices' sensitivities (about 1.05 mV), not against one draw.
60. **A single-source break at TSENSE gives no gain margin with the native pairs**
    (tbuf_loop). Cause: with the larger gates the impedance ratio across the break
    falls to 0.4 to 7 at high frequency, the single source's gain returns to +10.6 to
    +14.6 dB above ten times the crossover and its phase never reaches -180 deg (with
    the old pairs it read the gain margin 3 to 9 dB low). Fix: double injection at
    TSENSE, swept to 30 GHz; the bench fails when the phase never crosses -180 deg.
    Phase margin 60.0 deg at worst (ff_hot), gain margin 48.2 dB (ff_hot, VBE, at
    179 MHz).
61. **Half the buffer's tail current left TOUT 1.2 V short of TOPA at the serial-trim
    read** (serial_trim, ss_cold). Cause: slewing into 100 pF through 1 kOhm at
    0.5 uA tails. Fix: the tails stay at 1 uA; a 10 mV step overshoots 8.2 % at tt
    and 11.9 % at ff_hot (tbuf_func), since the crossover rose to 134 to 248 kHz with
    the native pairs.


## Current recovered, G faced to VDD, the buffer's pairs, READYD

62. **Supply current left 4.1 uA under the 120 uA row at tt** (idd, tt: 115.9 uA),
    too little for the biased buffer pairs and the later curvature and chopper
    branches. Not a failure of a row, a shortage of margin. Fix: the amplifier's
    bias copy IBN is half a unit (I/2) with XM5 halved, so the tail (XM6) and the
    Widlar second stage (XMN2 now 16 times XM5's W/L at half its current) keep their
    currents; the cascode bias runs at I/8 (XMGB 5/8, XMND and XMNM 2.5/8, the diode
    XMGC 1/16, a sixteenth of the former W/L), so GC keeps its level. Supply 109.3 uA
    at tt (6.6 uA recovered). What it cost (three corners, before and after, the
    second figure from `signoff sim signoff/bowref.toml BENCH --corner
    tt,ss_cold,ff_hot` on commit 90712c7): cascode_saturation 192.2 to 181.1 mV at
    ss_cold; phase margin 63.5 to 63.2 deg at ff_hot; gain margin 12.28 to 12.39 dB
    at worst; noise 16.0 to 15.9 uVrms at ss_cold; PSRR 61.7 dB unchanged; start-up
    39.4 to 38.1 us at ss_cold and 125 C; zero state 0.756 to 0.758 uA at ff_hot;
    line_transient_peak 18.55 to 18.58 mV. A longer XMGC (L 32 at W 2) has no model
    bin in the kit's 5 V PMOS, so W 1 L 16 gives the same ratio.
63. **The native pairs left the specification's device list** (finding R26), and BEN
    still switched three tails at once (finding R31). Fix: the buffer is rebuilt on
    g5v0d10v5 devices around always-on source followers: each core node drives the
    gate of its own follower (NMOS on TOPA and TOPB, PMOS on VBE), biased from a
    small copy of G under GC whenever the core runs; TSENSE drives a matched
    follower for each selection; the mux switches only follower outputs into one
    shared pair. No gate on a core node changes its charge with SEL or BEN, and no
    switch touches a core node. Steered pairs were not used: a pair whose feedback
    gate sits at TSENSE is driven far out of balance at every selection change.
64. **Maximum L is 20 um in the kit's 5 V nfet** (a follower sink at L 32 stopped the
    model, as XMGC's did in item 62). Fix: two L 20 devices in series.
65. **The first followers reached 8.3 mV over samples** (tbuf_func, tt, 10 samples;
    64 um2 followers and a 64 um2 PMOS pair, two matched stages in series, PMOS
    matching at 12 mV um). Fix: followers and pair of 4 x W6 L8 NMOS, VBE followers
    4 x W10 L8 PMOS; worst 3.6 mV.
66. **14 fC reached TOPB on a TOPA to TOPB selection with 1.9 pF holds**
    (tbuf_inject). Cause: when the new selection is lower, INN rises above INP, the
    pair's INP side turns off and its gate charge lands on the follower output.
    Fix: 4 pF on PA and PB, 6 pF on PV.
67. **Parking the pair's INN on PV while off put 17.6 fC into VBE at the BEN edge**:
    the two switches overlapped and shorted PV to NV at 0 V. Parked on NV, 16 fC
    reached TOPA on TOPA to off at ff_hot, since NV sits above INP. Fix: INN is
    parked at VSS, INP on PV, so the pair always leaves off with its input side on.
68. **58 fC reached VBE at the first selection** (100 us after power-up, ss_cold):
    the PV hold is charged only by its follower's source current. Fix: the VBE
    followers run at 1.5 times the current; the bench's first event is at 100 us.
    A selection in the first 80 us after power-up at ss_cold still moves more; the
    datasheet's test-port section says to wait 100 us.
69. **The bench's replica understated the buffer's off current** (1.79 uA against
    2.32 with the real core at ff_hot, where the core current nearly doubles).
    Fix: the G copy cut to 1/50 and the always-on part of the pair's tail dropped
    (1.70 uA at ff_hot); tbuf_off_current is measured in tbuf_loop on the real core.
70. **Series L 40 first-stage loads cut the buffer's phase margin from 55 to 48 deg**
    at ff_hot, and XPO at W16 L4 to 34 deg. Fix: both reverted; a W8 L20 load
    halves the systematic error for 0.7 deg.
71. **The drawn amplifier put 1.2 pF from G to the substrate** (finding R25; line_step
    on the build of 6fe0bd5: 37.8 mV down at tt, 54.2 at ss_cold). Cause: Cc's bottom
    plates (metal3) on G, over the substrate. Fix: a metal2 plane on VDD under every
    MIM array, with G's and cz's wires over it (extraction, `signoff extract
    signoff/amp.toml`: G 78 fF and cz 20 fF to VSS, from 1203 and 81 fF; G 7.6 pF to
    VDD). The drawn line step now matches the schematic's (item 77).
72. **The plane's 7 pF from G to VDD cut the phase margin at ff_hot from 63.2 to 60.6
    deg** (59.4 at ff_hot_lv). Fix: RZ retuned (item 76).
73. **With the input pair under the plane, T took 82 fF and TOPA 119 fF from VDD**, and
    the line step rose about 3 mV. Fix: the pair stays beside the channel, off the
    plane.
74. **Rows left-aligned under the arrays gave cz 102 fF and G 123 fF to VSS** through
    their long metal1 tracks. Fix: the rows sit next to the channel (cz 20 fF, G 78 fF).
75. **Scaling RZ with C(G) lost 2.8 dB of gain margin** (Cc 46 units, CG 33, RZ of
    57 um). Cause: 1/gm2 (about 30 kOhm) subtracts from RZ, and the margin follows
    C(G) / (RZ - 1/gm2). Fix: the sweep runs on the extraction.
76. **Smaller Cc raises the amplifier's response at T, and start-up time grows with CG
    and RZ.** With 60 Cc units, 24 CG and RZ of 43 um both loop margins held (61.6 deg,
    12.23 dB), but line_transient_peak rose to 12.55 mV at ss_cold and start-up to
    48.3 us at ss_cold and 125 C. Fix: Cc sized against line_transient_peak and
    startup_time as well as the margins: 72 Cc units, 12 CG, RZ of 36 um (53 kOhm),
    the least that holds them all (loop at the corners and crossings: 61.4 deg at
    ff_hot_lv, 12.02 dB at ss_cold_hv). The amplifier's area fell from 147,820 to
    126,640 um2, its loads, second stage, bias and resistors now under the arrays.
77. **A 1 V VDD step in 1 us still moves VREF by 16 to 23 mV with the plane, and as
    much on the schematics** (line_step, tt, ss_cold, ff_hot: 20.0, 22.7, 16.4 mV
    extracted; 19.4, 22.8, 15.6 mV schematic). Cause: the trim tree's off gates are
    driven to VDD, and the step reaches XB and T through their gate capacitance; T rises
    about 50 mV above TOPA on the edge. With the tree's gates on a fixed source (a copy
    of the schematic, tt) the step gave 1.5 and 1.9 mV. Tried: the trim mux and the tree
    drivers on VDDT, VDD through a resistor with 5.4 pF of MIM (item 78). Not fixed:
    line_step_peak is pending with its attempts (doc/attempts).
78. **A filtered rail for the tree drivers trades the line step against the trim's
    power-up.** With 4.5 MOhm (25 us) the step gave 5.2 to 5.8 mV at tt and ss_cold and
    7.4 at ff_hot, but the trim settled so slowly after power-up that test_mux read 480
    uV at ss_cold and the trimmed error at ss_cold moved by one code. With 0.9 MOhm (5
    us) the step gave 7.7, 6.7 and 10.1 mV and test_mux held, but powerup_forced read 4
    at ss_cold (the clean-clone CI run of c4ba487): at the end of the supply ramp VDDT
    lagged VDD by about 2 V, so the tree saw a wrong code before READYD. The rail was
    removed. Also tried on the way: the cascode bias at I/4 (GC lagged VDD by 132 mV at
    I/8; I/2 and I/4 give the same step on the schematics, so it stays at I/8) and twice
    the rail's resistance (5.36 mV at tt). A rail clamped to VDD at power-up, or an off
    level for the tree that does not follow VDD, is the next step.
79. **A logic5_function error at ss_hot_lv that was not in the logic** (doc/crossings.md,
    R27). Cause: ngspice took READYD's whole edge in one step of 1 to 10 ns, since the
    default charge tolerance barely limits the step on nodes of a few fF, and the
    crossing times were interpolated inside that step, which inverted their order by
    1.1 ns. The netlist of 6fe0bd5 reads 0 errors with the edges resolved, with 61 ps
    of margin on the rise and 28 ps on the fall. Fix: logic5_func resolves each edge
    with 40 ps breakpoints (pulse sources placed by alterparam) and counts an error
    when a step near either edge exceeds 30 ps; tightening trtol or chgtol alone still
    let some runs step over the edge.
80. **READYD's top 20 % was slow** (netlist of 6fe0bd5 at ss_hot_lv: rise 235 ps, fall
    424 ps). Cause: the 50 fF CZ hung on READYD through PZ and loaded it above VDDL +
    |VTP|. Fix: PZ and CZ moved to their own copy, READYZ, and READYD comes from a
    tapered driver after the Schmitt trigger that drives only the three override
    gates: rise 40 to 68 ps, fall 41 to 65 ps, margins of 61 ps or more at every corner
    and crossing.
81. **Breakpoints set with alter were dropped or merged.** Cause: alter takes about 1000
    numbers at most and `$&` prints 6 significant digits, so breakpoints 20 to 25 ps
    apart were rounded to 100 ps. Fix: pulse sources with a fixed count of pulses,
    placed by alterparam and reset.
82. **The model's core bench failed an operating point at tt and ss_cold** (clean-clone
    CI run of c4ba487: "out of range for ^" in R2's body, after a singular matrix at a
    pnp emitter), once the core's bias copies were cut (item 62). Cause: the bench's own
    ladder, R2 and RD took the kit's behavioural resistor body, which ngspice runs badly
    (items 6 and 7); the operating point had converged before by luck. Fix: those
    resistors take the linear body, as in every bench of the whole reference; the core
    bench's figures are set by its bias currents, not by these resistors' tc.

## Start-up at the hot end

83. **The start-up detector never armed on slow supply ramps at 105 to 125 C**
    (startup_ramp at 4.5 V on commit 09ad1e6, before the mend: pull share 0 at tt,
    ss_cold and ff_hot, 125 C, on a 30 ms ramp; with a 1 s ramp at ss_cold 105 C the
    core started by itself at VDD 3.53 V and VREF peaked at 1.54 V). Cause: Y rose only through CY's share of
    the ramp and the diode stack MW. With ISU at zero, the off leakage of MS (40 to
    120 pA at 125 C) outweighed both on any ramp slower than about 10 ms, and Y sat near
    1.26 V under Yb's threshold, so PE never rose. The benches ramped VDD in 10 us, or
    up to 10 ms at the sign-off corners only. Fix: XKY, an off NMOS from VDD into Y
    with its gate and body on Y in an isolated p-well, leaks as MS does, ten times
    over; with ISU at zero, Y high is then the detector's only DC state.
84. **With the pulls cut, the core left the zero-current state by leakage at 125 C**
    (zero_hold on commit 09ad1e6: 413, 422 and 540 uA at ss_cold, tt and ff_hot; the
    reference without its start-up block started 70 to 210 ms after a 10 us ramp).
    Cause: the off leakage of the amplifier's sink XMN2 (W/L 20) held G about 0.24 V
    under VDD; the mirrors' leakage lifted TOPA above T, the first stage raised X and
    turned XMP2 off, and G ran down. In a copy of the deck 1 nA from an ideal source into
    G kept the zero-current state at ss_cold and ff_hot, 125 C, and 1 nA out of IBN did
    not. Fix: four such off NMOS into G (XKG) leak four times what XMN2 does; the loop
    takes their few nA up once the core runs.
85. **With VDD steady the pull let go at a quarter of the running current and the core
    fell back** (startup_ramp, steady supply, on commit 09ad1e6: 81 % off at ss_cold
    125 C, 77 % at 105 C). Cause: at 125 C MS trips at a quarter of the running current,
    because its threshold falls while ISU rises. While the pull holds G, the second
    stage's XMP2 carries the pull's 13 uA, and at a step release G rose by about
    0.2 V; in weak inversion that cut the core current tenfold, and the second stage's
    sink, a copy of IBN, went with it. Tried: G and GC faded at a 1/119 copy of IBN into
    0.45 pF (the core started, but the pull held while the core ran offsets the
    amplifier by 12 mV, and start-up at tt and -40 C took 157 us); 2 uA into IBN while
    the pull is on (the detector tripped sooner and the core fell back); RC fades of the
    pull's gate of 20 and 100 us (fell back) and 300 us (held, but no resistor of that
    size fits). Fix: the G pull's gate PG falls after PE only through XNF, whose gate is
    ISU: a slow fade while the current is still near the trip, and within a microsecond
    once it runs; if the core falls back, PG stays up. GC's pull still ends with PE.
86. **The slow ramps take 20 minutes to over an hour a run at ss_cold and ff_hot.**
    Below about 3 V of VDD the test buffer needs some 30 Newton iterations a time point
    at 125 C, whatever the tolerances (a copy of the deck with the core, amplifier, trim,
    start-up and test buffer alone; without the buffer, 3). So the rows run the steady
    supply and the 30 ms ramp, and `make startup-ramps` records the 100 ms and 1 s ramps
    (doc/startup_ramps.md).
87. **The first leakage keeper broke the AC benches' operating point** (clean-clone
    .ci/run of 4a03c54: phase margin -35.5 deg at tt, noise 156 uVrms at ss_cold).
    Cause: it was a PMOS mirror of an off NMOS, returning sixteen times its leakage into
    G and twice into Y. The mirror's diode node carried leakage alone, so gmin stepping
    drove it and the mirror multiplied that current; gmin and source stepping failed,
    and ngspice's transient operating point stopped at VREF 1.05 V (tt) and 1.01 V
    (ss_cold), which the noise bench's check (1.0 to 1.4 V) let through. With a gain of
    one into G it still failed at ss_cold. Fix: the keepers are off NMOS from VDD with
    gate and body on the node they hold (XKY, XKG), so no node of the block is set by
    leakage alone; the operating point now converges at the first gmin stepping at the
    three corners (a copy of the AC path's deck).
