==========================
bowref design review table
==========================

1. Scope
========

The plan of bowref was reviewed twice before and during its first build: the findings
R1 to R10 came from a reading of the plan, R11 to R17 from a reading of the first
build, C1 and C2 from a second reading of the plan, R18 to R24 from a reading of
the signed-off build and of the plan's next steps (drawn blocks, the macro, modes), and
R25 to R28 and R31 from a reading of the drawn amplifier and trim, and C3 from runs of slow
supply ramps at the hot end. Each finding is entered once
below with its failing case, its severity, the fix (or the reason for none) and the row
or run of this project that covers it. Rows are those of signoff/bowref.toml and
signoff/core.toml (the specification's rows come from signoff/bowref.limits.toml).
Worst figures are over the three sign-off corners and come from the sign-off run named
in section 3.

2. Findings
===========

The table holds every finding. Severity is high where the case breaks a binding row or
the function, medium where it breaks an own row or a margin, low otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A trim to 1.200 V leaves the slope wrong: the pnp's zero-slope voltage sits
       near 1.22 V, and VEB(QC) is 0.74 V, not 0.65 V.
     - high
     - The bracket VEB(QC) + 3 I R2 is trimmed to 1.200 V itself. With the kit
       resistor's tc restored its zero slope first sat at 1.189 to 1.191 V; stack A
       at two units a level moved it onto 1.199 V (Design failures, item 24).
     - tempco (every corner); zeroslope, row zero_slope_vref; tempco_notc (tc zeroed,
       printed).
   * - R2
     - Compensation to VREF costs 14 dB of PSRR; the ladder tap T is a pole under the
       crossover.
     - high
     - Compensation inside the amplifier (Miller, G stays VDD-referenced); a PMOS-only
       tap tree under 10 kOhm.
     - loop (phase_margin, gain_margin), psrr, trim_ladder (tree_resistance).
   * - R3
     - A switched buffer input on TOPA shares charge into the loop: 0.13 to 0.4 mV
       at VREF.
     - medium
     - Each core node has its own buffer input pair, tied for good; the mux steers
       tails and outputs only.
     - mux (test_mux, every transition), tbuf_inject (three charge rows).
   * - R4
     - The test port powers up random (OVR = 1, SEL not 00); a 5 V reset would
       overstress 1.8 V gates.
     - high
     - READY = core running and EN and VDDL-good; OVR and SEL forced off until READY
       plus a delay (READYD); RSTN_L made in the VDDL domain from READYD, since the
       core, and READY, now run before a 10 us supply ramp ends (Design failures, item 37).
       READYD reaches the VDDL side only above VDDL + |VTP|, so charge that the 5 V
       logic keeps through a short power cycle cannot release the port (item 41).
     - powerup (powerup_forced, reset_before_vdd), logic5_func, and power_sequence on
       the mixed-signal top (VDDL first, together, late, absent, and after a 20 us
       power cycle, with the tester's pins driven; row power_sequence).
   * - R5
     - Without the start-up block the ramp couples G down, or leakage biases stage 1,
       and the loop starts itself (about 100 uA).
     - high
     - A nA keeper on G, the IBN bleeder, and G tied to VDD by Cc and the mirror gates
       (76 times its capacitance to VSS, where five was asked).
     - zero (zero_state, every corner).
   * - R6
     - Pulling G alone leaves GC in its own zero state; a level detector reads "on"
       after a short EN pulse; ISU of I/10 breaks the 1 uA bound.
     - high
     - G and GC both pulled; current detected on ISU (I/32) alone.
     - startup (startup_current at -40 and 125 C), enpulse (en_restart, en_off).
   * - R7
     - Start-up at ss_cold runs 46 to 57 us; a hard pull on G overshoots VREF to
       about 4 V.
     - medium
     - k = 3 (VREF's time constant about 3.5 us); a current-limited pull released by
       the ISU detector.
     - startup (startup_time, startup_overshoot), startup_unit (startup_release, open
       in signoff/pending: the pull lets go late, with no overshoot).
   * - R8
     - The noise budget missed 11 uVrms of terms; a fully-on NMOS switch reads
       negative noise.
     - medium
     - The terms budgeted; PMOS-only tap tree; QC of four units.
     - noise (noise, noise_contributions, noise_accounted).
   * - R9
     - The W0p68 pnp at 15 uA runs near its IKF: dVBE 51 mV off, TOPA too high cold.
     - high
     - Every junction is pnp_05v5_W3p40L3p40.
     - sat (cascode_saturation), core_dvbe (signoff/core.toml).
   * - R10
     - The TOUT pull-down discharges the tester load at 3.4 mA through the shared VSS.
     - low
     - The buffer with its pull-down draws 50 uA at most.
     - tbuf_func (tbuf_current, tbuf_off_current).
   * - R11
     - A 1 ms supply ramp takes VREF to 3.07 V at ss_cold while the stacks lack
       headroom and the amplifier drives G down.
     - high
     - Two clamps in the amplifier, gated by TOPA: one holds G no lower than TOPA less
       an NMOS threshold, one keeps Cc from winding up meanwhile.
     - vref_ceiling (ramps of 10 us, 100 us, 1 ms and 10 ms, brown-outs to 2.5, 3.5 and
       4.0 V, every corner).
   * - R12
     - The error amplifier had one stage with Cc to VDD, not the two-stage Miller
       amplifier that the specification names.
     - high
     - Two-stage Miller: NMOS pair, PMOS second stage with a Widlar sink, Cc 146 pF
       with a 44 kOhm nulling resistor across it.
     - loop, psrr, noise, idd (supply_current), amp_ol (amp_common_mode,
       amp_offset_sigma).
   * - R13
     - The zero slope sits under 1.200 V; a base resistor on QC lifts it by an amount
       that follows 1/beta and adds QC's base noise.
     - medium
     - No base resistor. Stack A at half its density centred the zero slope instead
       (1199.1 to 1199.7 mV), with no beta term and no added noise.
     - zeroslope (zero_slope_vref), tempco, noise.
   * - R14
     - No planted fault, and the pending list did not name the missing ones.
     - medium
     - Four faults: two tap-tree leaves crossed (fails trim_monotonic); a pnp unit
       drawn at the wrong level (fails LVS); stack B's level 3 left at eight units in
       schematic and layout alike (moves the model's stack ratio to about 20.2, fails
       model_stack_ratio); the test port's latch clocked by TCK (fails tport_bench).
     - faults check of both configurations (tests/faults/).
   * - R15
     - A negative untrimmed error would read as a lost unit prefix on untrimmed_high.
     - medium
     - The untrim bench names untrimmed_error_mv as printed.
     - untrim (untrimmed_high, untrimmed_low).
   * - R16
     - The measurement scripts had no tests: a swapped sign or a factor of 2 would pass.
     - medium
     - One module, benches/measure.py, with known-answer tests that catch a factor of
       2, a swapped sign or edge, a worst taken from either order, and a garbled or
       missing input.
     - tests/test_measure.py, run by `make test` and .ci/run.
   * - R17
     - The Monte Carlo held no XTI spread for the pnp; the kit's reference card
       documents 0.3 a unit, which no single-point trim removes.
     - high
     - Every pnp in the command benches draws XTI with that sigma (benches/pnp_mismatch.inc);
       the kit's combined card already drew BF and IS. Not fixed: the trimmed tempco
       over mismatch stays over 50 ppm/C in some samples after three attempts (Design failures,
       item 23).
     - untrim (untrimmed_sigma), tempco (tempco_mismatch, open in signoff/pending;
       tempco_mismatch_sigma), `make tempco-mc` (doc/tempco_mismatch.md), `make
       mismatch-corners` (doc/mismatch_corners.md, ss_cold and ff_hot), and the
       model's 10,000-draw yield with the share of each junction group, `make
       model-yield` (doc/model_yield.md).
   * - C1
     - ngspice drops the kit resistor's tc, so a tempco bench on the kit's own body
       passes while silicon misses.
     - high
     - Every bench of the whole reference gives res_xhigh_po a linear body with the
       kit's value, tc and mismatch (benches/res_xhigh_po_linear.inc).
     - tempco (silicon view), tempco_notc (printed).
   * - C2
     - No block owned VDDL-good; a late VDDL could leave a random override.
     - medium
     - bowref_logic5 makes VDDL-good, and READY includes it, so a late VDDL holds
       RSTN_L low and restarts the delay.
     - logic5_func (late-VDDL case), powerup (powerup_forced).
   * - R18
     - The tempco over mismatch was judged only by the reference card's XTI sigma (0.3
       a unit), which the kit's combined card, the one simulated, does not draw; it ties
       XTI to the IS draw (0.011 a unit).
     - medium
     - tempco_mismatch keeps the reference card's draw, printed as unmet and out of
       reach with its three attempts; tempco_mismatch_kit runs the same samples with the
       kit's own draw (benches/linres_run.py --kitpnp). The model's yield is given under
       both draws.
     - tempco_kit (tempco_mismatch_kit, tempco_mismatch_kit_sigma); tempco
       (tempco_mismatch, out of reach); `make model-yield` (doc/model_yield.md).
   * - R19
     - The loop bench broke INP with one source while INN (TOPA) stayed inside the loop:
       gain margin 13.2 to 14.0 dB printed against 9.4 to 10.1 dB at G.
     - high
     - The loop is broken at G by double injection (Middlebrook). CG, 22 pF from G to
       VDD, and RZ 50 kOhm bring the gain margin to about 12.3 dB with the amplifier
       and trim drawn (Design failures, items 44, 45). A closed-loop step on INP checks
       the margin in the time domain.
     - loop (phase_margin, gain_margin); loop_step (loop_step_overshoot); the same rows
       at the crossings, `make crossings` (doc/crossings.md).
   * - R20
     - The test buffer's pairs (W 0.5 L 4 and W 1 L 4), its W2 L2 load and its fold sinks
       gave errors up to 54.7 mV over 10 fixed-seed samples at tt, against rows of 5 mV
       that ran nominal only; g5v0d10v5 pairs large enough for 5 mV put over 20 fC into
       the core nodes.
     - high (for the readout)
     - Native 5 V input pairs in two fingers a device (TOPA and TOPB 2 x W10 L4, VBE
       2 x W5 L8, unfolded), a W4 L20 load (Design failures, items 56 to 61). The test
       buffer's loop is measured by double injection at TSENSE.
     - tbuf_func (tbuf_error_vbe_mismatch, tbuf_error_topa_mismatch,
       tbuf_error_topb_mismatch, 10 samples); tbuf_inject (tbuf_charge_vbe, _topa,
       _topb); mux (test_mux); tbuf_loop (tbuf_phase_margin, tbuf_gain_margin).
   * - R21
     - spice/bowref.spice holds XSPICE bridges and a d_cosim element, so it cannot serve
       the whole macro's LVS.
     - high (for the macro)
     - Later work: a structural top of bowref_analog and a generated bowref_tport netlist
       from the flow, for the macro's own configuration.
     - The macro is not built yet.
   * - R22
     - The trim ladder could not be drawn: segments of w 20 and R2, RLO of w 8, where the
       kit draws res_xhigh_po at 0.35 to 5.73 um only.
     - high (for the drawn trim)
     - Every segment and unit at 5.73 um, the heads in each segment's length, R2 in seven
       units so that its head share tracks Rtap's (Design failures, items 51 to 54). The
       trim is drawn (layout/trim.py) and signed off alone.
     - trim (trimmed_error, trim_monotonic, trim_step, trim_down, trim_up) on the
       extracted trim; untrim (untrimmed_sigma); signoff/trim.toml (ladder_step_min,
       DRC, LVS, the crossed-taps layout fault).
   * - R23
     - In a sleep mode at a quarter of the current the start-up detector would fire and
       reset the test port.
     - high (for the mode)
     - Later work: keep ISU's current the same in both modes.
     - The sleep mode is not built.
   * - R24
     - Scaling the ladder and R2 together for sleep leaves VREF about 36 mV low and
       sloped.
     - medium (for the mode)
     - Later work: raise R2 / Rtap by about 7.5 % in sleep from the same array.
     - The sleep mode is not built.
   * - R25
     - The drawn amplifier put Cc's bottom plates on G over the substrate (1.2 pF from G
       to VSS): a 1 V VDD step in 1 us dipped VREF by 37.5 mV at tt and 52.7 mV at
       ss_cold.
     - high
     - A metal2 plane on VDD under every MIM array, G's and cz's wires over it: G keeps
       78 fF and cz 20 fF to VSS (Design failures, item 71), and the drawn step now
       equals the schematic's. The step still moves VREF by 16 to 23 mV through a second
       path that the schematics share, the tap tree's off gates driven to VDD; a filtered
       rail for the tree's drivers was tried and removed, since it let the tree see a
       wrong code at power-up (items 77, 78). Not met: line_step_peak is pending with
       four recorded attempts.
     - line_step (line_step_peak, every corner, extracted; the datasheet's curve beside
       the schematic's); line_load (line_transient_peak, now at most 12 mV).
   * - R26
     - The test buffer's pairs were the kit's native nfet_05v0_nvt, outside the
       specification's device list.
     - medium
     - The buffer is rebuilt on g5v0d10v5 devices: an always-on source follower on each
       core node, the mux on the followers' outputs into one shared pair (items 63 to
       70).
     - tests/test_devices.py (every block in spice/ holds only the specification's
       devices and drawable resistor widths); tbuf_func (error rows, also over 10
       samples), tbuf_inject (three charge rows), mux (test_mux).
   * - R27
     - READYD rose on a slow edge: at ss_hot_lv, S2, BEN and the trim drivers switched
       1.1 ns before READYD crossed VDD/2.
     - medium
     - READYD comes from a tapered buffer after the Schmitt trigger and drives only the
       override gates; the recorded miss was mostly the simulator stepping over the
       edge, which the bench now resolves and checks (items 79 to 81).
     - logic5_func (logic5_function, and READYD's edge times) at every corner and
       crossing, `make crossings` (doc/crossings.md).
   * - R28
     - Core, amplifier and trim already filled the macro's 0.25 mm2; the amplifier's
       166 pF of MIM was 0.1 mm2 of its 0.148.
     - medium
     - Cc sized as the least that holds 60 deg, 12 dB, line_transient_peak and
       startup_time at every corner and crossing: 72 units (from 80), CG 12, RZ 53
       kOhm (item 76). The amplifier's rows sit under its arrays, below the plane, and
       the arrays hold only the plane and the layers above it, so the macro can put
       them over other blocks. The amplifier fell from 147,820 to 126,640 um2.
     - loop (phase_margin_design at least 60 deg, gain_margin at least 12 dB) at every
       corner and crossing; bowref_amp.area_um2 (signoff/amp.toml); the macro's area
       row comes with the macro.
   * - R31
     - BEN switched the buffer's three tails at once, so keeping the gate charge on SEL
       changes left 13 to 27 fC (and about 240 fC with sources tied to a rail) on BEN
       edges.
     - medium
     - The followers on the core nodes run whenever the core does, from a 1/50 copy of
       G under GC; neither SEL nor BEN changes their gate charge. Their current counts
       in the supply row.
     - tbuf_inject (all twelve selection changes, BEN edges among them); tbuf_loop
       (tbuf_off_current, at most 2.5 uA); idd (supply_current).
   * - C3
     - At 105 to 125 C the start-up never armed on slow ramps, and leakage started
       the core.
     - high
     - A leakage mirror arms Y and holds G up, and the G pull fades with ISU.
     - startup_ramp, zero_hold, make startup-ramps.

3. Figures
==========

The table below gives, for each row of the whole reference named in the findings' last
column, its status and its worst figure over the corners as the sign-off run printed
it (`make table`). The drawn blocks' own rows (core_dvbe, amp_dc_gain,
ladder_step_min) are judged by signoff/core.toml, amp.toml and trim.toml; the stretch
rows are printed figures and are in README's results table.

.. results:begin
Every figure below was made by one run: `signoff run signoff/bowref.toml (clean-clone .ci/run)` on commit 371bc10, table written 2026-12-26 03:55 UTC (generated by scripts/results_table.py from build/signoff/bowref/report.json; do not edit by hand).

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure, as the sign-off run printed it
   * - tempco
     - pass
     - 7.737 ppm/C (at most 50) at ss_cold; 3 values from 6.975 to 7.737
   * - phase_margin
     - pass
     - 62.4255 deg (at least 55) at ff_hot; 3 values from 62.425 to 72.312
   * - phase_margin_design
     - pass
     - 62.4255 deg (at least 60) at ff_hot; 3 values from 62.425 to 72.312
   * - gain_margin
     - pass
     - 12.2059 dB (at least 12) at ss_cold; 3 values from 12.206 to 12.73
   * - line_step_peak
     - fail
     - 22.737 mV (at most 5) at ss_cold; 3 values from 16.39 to 22.737, 3 outside
   * - line_transient_peak
     - pass
     - 11.337 mV (at most 12) at ss_cold; 3 values from 7.418 to 11.337
   * - loop_step_overshoot
     - pass
     - 9.46579 % (at most 13) at ff_hot; 3 values from 1.3013 to 9.4658
   * - tbuf_phase_margin
     - pass
     - 55.5692 deg (at least 45) at ff_hot; 9 values from 55.569 to 71.567
   * - tbuf_gain_margin
     - pass
     - 36.7428 dB (at least 10) at ff_hot; 9 values from 36.743 to 40.89
   * - tbuf_error_vbe_mismatch
     - pass
     - 2.6915 mV (at least -5, at most 5) at tt sample 9; 10 values from 0.2216 to 2.6915
   * - tbuf_error_topa_mismatch
     - pass
     - 2.657 mV (at least -5, at most 5) at tt sample 5; 10 values from 0.032 to 2.657
   * - tbuf_error_topb_mismatch
     - pass
     - 3.575 mV (at least -5, at most 5) at tt sample 9; 10 values from 0.085 to 3.575
   * - trimmed_error
     - pass
     - -1.44 mV (at least -3, at most 3) at ss_cold temp=27; 3 values from -1.44 to -0.87
   * - trim_monotonic
     - pass
     - 3.45 mV (at least 1.5) at ss_cold temp=27; 3 values from 3.45 to 3.49
   * - trim_step
     - pass
     - 3.53 mV (at most 4.5) at ff_hot temp=27; 3 values from 3.5 to 3.53
   * - psrr
     - pass
     - 61.8503 dB (at least 55) at ss_cold; 3 values from 61.85 to 71.163
   * - tree_resistance
     - pass
     - 6.475 kOhm (at most 10) at ff_hot; 3 values from 6.284 to 6.475
   * - test_mux
     - pass
     - 8 uV (at most 100) at tt; 3 values from 7 to 8
   * - tbuf_charge_vbe
     - pass
     - 10.9774 fC (at most 20) at ff_hot; 3 values from 5.8622 to 10.977
   * - tbuf_charge_topa
     - pass
     - 10.1286 fC (at most 20) at ff_hot; 3 values from 4.707 to 10.129
   * - tbuf_charge_topb
     - pass
     - 8.9355 fC (at most 20) at ss_cold; 3 values from 7.2495 to 8.9355
   * - powerup_forced
     - pass
     - 0 count (at most 0) at tt; 3 values from 0 to 0
   * - reset_before_vdd
     - pass
     - 3.34711e-06 V (at most 0.486) at ff_hot; 3 values from 2.8024e-06 to 3.3471e-06
   * - logic5_function
     - pass
     - 0 count (at most 0) at tt; 3 values from 0 to 0
   * - zero_state
     - pass
     - 0.756248 uA (at most 1) at ff_hot; 3 values from 0.063222 to 0.75625
   * - startup_current
     - pass
     - 0.0171637 uA (at most 1) at ff_hot temp=125; 6 values from 5.2436e-05 to 0.017164
   * - en_restart
     - pass
     - 29.6261 us (at most 50) at ss_cold; 3 values from 11.73 to 29.626
   * - en_off
     - pass
     - 8.34525e-05 V (at most 0.2) at ff_hot; 3 values from 1.4079e-05 to 8.3452e-05
   * - startup_time
     - pass
     - 39.3555 us (at most 50) at ss_cold temp=125; 6 values from 21.633 to 39.355
   * - startup_overshoot
     - pass
     - 1.21373 V (at most 1.3) at ss_cold temp=125; 6 values from 1.1979 to 1.2137
   * - startup_release
     - fail
     - 0.788929 ratio (at most 0.5) at ss_cold; 3 values from 0.45184 to 0.78893, 2 outside
   * - noise
     - pass
     - 15.9019 uVrms (at most 25) at ss_cold; 3 values from 14.559 to 15.902
   * - noise_contributions
     - pass
     - 0 count (at most 0) at tt; 3 values from 0 to 0
   * - noise_accounted
     - pass
     - 0 % (at most 0.1) at tt; 3 values from 0 to 0
   * - cascode_saturation
     - pass
     - 181.118 mV (at least 100) at ss_cold; 3 values from 181.12 to 573.38
   * - tbuf_current
     - pass
     - 23.268 uA (at most 50) at tt; 3 values from 19.617 to 23.268
   * - tbuf_off_current
     - pass
     - 1.70606 uA (at most 2.5) at ff_hot; 3 values from 0.65694 to 1.7061
   * - vref_ceiling
     - pass
     - 1.20927 V (at most 1.3) at ff_hot; 3 values from 1.2002 to 1.2093
   * - supply_current
     - pass
     - 110.153 uA (at most 120) at tt
   * - amp_common_mode
     - pass
     - 1 flag (at least 1) at tt; 3 values from 1 to 1
   * - amp_offset_sigma
     - pass
     - 0.3511133 mV (at most 0.9) at tt, sigma of 30 samples
   * - untrimmed_high
     - pass
     - -0.871 mV (at most 45) at ff_hot temp=27; 3 values from -1.438 to -0.871
   * - untrimmed_low
     - pass
     - -1.438 mV (at least -45) at ss_cold temp=27; 3 values from -1.438 to -0.871
   * - untrimmed_sigma
     - pass
     - 2.804881 mV (at most 11.25) at tt temp=27, sigma of 50 samples
   * - tempco_mismatch
     - fail
     - 87.974 ppm/C (at most 50) at tt sample 10; 10 values from 11.22 to 87.974, 5 outside
   * - tempco_mismatch_kit
     - pass
     - 22.081 ppm/C (at most 50) at tt sample 4; 10 values from 6.719 to 22.081
   * - power_sequence
     - pass
     - 0 count (at most 0) at tt; 3 values from 0 to 0
   * - model_agreement
     - pass
     - 0.6027 mV (at most 2) at ss_cold; 3 values from 0.1995 to 0.6027
   * - model_stack_ratio
     - pass
     - 24.1073 ratio (at least 23.5, at most 24.5) at ff_hot; 3 values from 24.032 to 24.107

.. results:end
