# bowref

bowref is a low-noise 1.2 V bandgap reference hard macro for the 5 V domain
(VDD 4.5 to 5.5 V, -40 to 125 C) of a SKY130 power-management chip. Its main
figure is integrated output noise from 10 Hz to 10 kHz. A 1.8 V serial test port
lets the production tester trim it at one temperature; a test buffer sends VBE or
either stack top to the test pin.

The core is a stacked-junction dVBE: two emitter-follower stacks of four substrate
pnps (stack A two units a level at 3I, stack B sixteen units a level at I) give
TOPA - TOPB = 4 VT ln24 = 329 mV at 27 C. The error amplifier, a two-stage Miller
amplifier, holds the trim tap of the ladder under stack B at TOPA, so the mirror
current is I = 4 VT ln24 / Rtap(code); an output branch 3I flows through R2 into QC:

    VREF = VEB(QC) + 3 I R2

Trimming VREF to 1.200 V at 27 C sets I, and with it the slope. Stack A runs at half
the density of the plan's one unit a level, which puts the bracket's zero-slope
voltage at 1.199 V, so the trim lands on it (Design failures, item 24).

Three blocks are drawn in Magic, each by its own script, and signed off alone (DRC,
LVS, one row on the extracted block, one planted layout fault): the core (the pnp
array and its mirror array; layout/core.py, signoff/core.toml), the error amplifier
(layout/amp.py, signoff/amp.toml) and the trim ladder with R2 and its tap tree
(layout/trim.py, signoff/trim.toml). Every bench of the whole reference simulates
their C-only extractions. The amplifier's MIM arrays lie over a VDD plane in metal2,
with its loads, second stage and bias under them, so that G and cz face VDD and not
the substrate. The start-up block, the test buffer, the level shifters and the 5 V
logic are simulated from their schematics.

The test port bowref_tport (rtl/, SystemVerilog on sky130_fd_sc_hd at VDDL) has a
self-checking Icarus bench and a reset test, and goes through the stock OpenROAD flow
(flow/); the macro's netlist spice/bowref.spice runs it inside ngspice through d_cosim
for the power-sequence and serial-trim benches. The model (model/bowref_model.py)
takes its parameters from block benches at each corner, agrees with the transistors
within 0.60 mV of trimmed VREF from -40 to 125 C (signoff run signoff/bowref.toml in
the clean-clone .ci/run of commit 371bc10), and carries the 10,000-draw Monte
Carlo, the trim search and the tester procedure (doc/model_yield.md). The datasheet is
doc/datasheet.md.

The kit's res_xhigh_po is simulated with a linear body of the kit's own value, tc
and mismatch in every bench of the whole reference (benches/cmdbench.py): ngspice
runs the kit's behavioural body with no tc and no thermal noise, and it stops
operating points and transients of the whole reference (Design failures, items 6 and
7). The tempco row is therefore the silicon view; the own bench tempco_notc prints
the same trim with the tc zeroed. In the same benches every pnp draws its XTI with
the sigma that the kit's reference card documents (benches/pnp_mismatch.inc), on top
of the BF and IS draws of the kit's own card (Design failures, item 23); the bench
tempco_kit (`linres_run.py --kitpnp`) runs the kit's combined card alone, whose XTI
follows the IS draw, and its row tempco_mismatch_kit is the one that the product is
judged by. The error amplifier's loop is measured at G by double injection
(benches/loop.sp).

## Block diagram

    VDD ─┬────────────────────────────────────┬──────────────┬──────────────────
         │ bowref_core mirror array: A 4 x 3I, │ MOUT 3I      │ IBN, ISU (I/32), GC bias
         │ B 4 x I, cascoded; gates G and GC   │              │
       TOPA ┤ stack A      XB ┤ bowref_trim    VREF ──┬── 100 pF (external)
       (8 pnp)                ├ PMOS tap tree ─ T     R2
                         TOPB ┤ stack B         │     QCE ── QC (4 pnp)
                         (64 pnp)               │
                TOPA ──────────────── bowref_amp ── G (two-stage Miller; headroom clamps)
       bowref_startup: senses ISU only; limited pulls on G and GC, the G pull fading
            with ISU; a leakage mirror arms it and holds G at VDD while off; gives RUN
       EN, TRIM[4:0], RUN, C[7:0] ─ bowref_logic5 (READY = RUN & EN & VDDL-good,
            delay and Schmitt trigger, OVR/SEL forced off until READYD = READY + delay,
            tap-tree drivers, RSTN_L from READYD)
       TCK TDI TLAT ─ bowref_tport (VDDL) ─ C[7:0] (1.8 V) ─ 8 x bowref_ls ─┘
       bowref_tbuf: source followers tied for good to VBE, TOPA, TOPB, biased from a
            copy of G whenever the core runs; the mux switches follower outputs into one
            shared pair and second stage ─ TOUT (1 kOhm + 100 pF, sensed at TSENSE);
            off: shared stage cut, TOUT pulled down

Blocks are hand-written SPICE subcircuits, one a file, under spice/; the parents
spice/bowref_ref.spice (all but the start-up) and spice/bowref_analog.spice (all
but the test port, C[7:0] as 1.8 V pins) hold no devices of their own.

## Results

<!-- results:begin -->
Every figure below was made by one run: `signoff run signoff/bowref.toml (clean-clone .ci/run)` on commit 371bc10, table written 2026-12-26 03:49 UTC (generated by scripts/results_table.py from build/signoff/bowref/spec/table.md; do not edit by hand).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF error at 27 C after single-point trim | at least -3, at most 3 | -1.44 | mV | ss_cold temp=27 | -1.44 | -0.87 | met on the schematic |
| the whole reference at the typical corner: VREF error at 27 C after single-point trim | at least -3, at most 3 | -1.26 | mV | tt temp=27 | -1.26 | -1.26 | met on the schematic |
| untrimmed VREF error at 27 C, code 16, highest corner | at most 45 | -0.871 | mV | ff_hot temp=27 | -1.438 | -0.871 | met on the schematic |
| untrimmed VREF error at 27 C, code 16, lowest corner | at least -45 | -1.438 | mV | ss_cold temp=27 | -1.438 | -0.871 | met on the schematic |
| untrimmed VREF error at 27 C, sigma of fixed-seed mismatch | at most 11.25 | 2.8049 | mV | tt temp=27, sigma of 50 samples | 2.8049 | 2.8049 | met on the schematic |
| box-method tempco after trim at 27 C, -40 to 125 C | at most 50 | 7.737 | ppm/C | ss_cold | 6.975 | 7.737 | met on the schematic |
| box-method tempco after trim (stretch) | at most 20 | 7.737 | ppm/C | ss_cold | 6.975 | 7.737 | met on the schematic (stretch) |
| output noise, 10 Hz to 10 kHz, from .noise | at most 25 | 15.902 | uVrms | ss_cold | 14.559 | 15.902 | met on the schematic |
| output noise, 10 Hz to 10 kHz (stretch) | at most 15 | 15.902 | uVrms | ss_cold | 14.559 | 15.902 | missed on the schematic (stretch) |
| PSRR at 1 kHz | at least 55 | 61.85 | dB | ss_cold | 61.85 | 71.163 | met on the schematic |
| error-amplifier loop phase margin into 100 pF | at least 55 | 62.425 | deg | ff_hot | 62.425 | 72.312 | met on the schematic |
| test-buffer loop phase margin into 1 kOhm and 100 pF | at least 45 | 55.569 | deg | ff_hot | 55.569 | 71.567 | met on the schematic |
| supply current, test mode off | at most 120 | 110.15 | uA | tt | 110.15 | 110.15 | met on the schematic |
| VREF within 1% of final, from the start of a 10 us supply ramp | at most 50 | 39.355 | us | ss_cold temp=125 | 21.633 | 39.355 | met on the schematic |
| start-up block current once VREF has settled | at most 1 | 0.017164 | uA | ff_hot temp=125 | 5.2436e-05 | 0.017164 | met on the schematic |
| supply current with the start-up block left out (the zero-current state holds) | at most 1 | 0.75625 | uA | ff_hot | 0.063222 | 0.75625 | met on the schematic |
| smallest VREF step between adjacent trim codes at 27 C | at least 1.5 | 3.45 | mV | ss_cold temp=27 | 3.45 | 3.49 | met on the schematic |
| largest VREF step between adjacent trim codes at 27 C | at most 4.5 | 3.53 | mV | ff_hot temp=27 | 3.5 | 3.53 | met on the schematic |
| VREF(code 16) - VREF(code 0) at 27 C | at least 48 | 55.78 | mV | ss_cold temp=27 | 55.78 | 56.21 | met on the schematic |
| VREF(code 31) - VREF(code 16) at 27 C | at least 45 | 52 | mV | ss_cold temp=27 | 52 | 52.55 | met on the schematic |
| largest VREF movement while the test mux switches | at most 100 | 8 | uV | tt | 7 | 8 | met on the schematic |
| model against transistors: largest difference of trimmed VREF, -40 to 125 C | at most 2 | 0.6027 | mV | ss_cold | 0.1995 | 0.6027 | met on the schematic |
| test-port register: failures in its self-checking bench | at most 0 | 0 | count | tt | 0 | 0 | met |
| test-port register: unknown outputs after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| test-port register: violations after detailed routing | at most 0 | 0 | count | tt | 0 | 0 | met |
| test-port register: worst setup slack, slow corner, 5% derate | at least 0 | 30.03 | ns | tt | 30.03 | 30.03 | met |
| test-port register: worst hold slack, slow corner, 5% derate | at least 0 | 0.5946 | ns | tt | 0.5946 | 0.5946 | met |
| test-port register: worst setup slack, fast corner, 5% derate | at least 0 | 30.042 | ns | tt | 30.042 | 30.042 | met |
| test-port register: worst hold slack, fast corner, 5% derate | at least 0 | 0.1805 | ns | tt | 0.1805 | 0.1805 | met |
| smallest VSD above the saturation knee of the highest mirror and cascode branches (4.5 V, slow, -40 C is the worst) | at least 100 | 181.12 | mV | ss_cold | 181.12 | 573.38 | met on the schematic |
| highest VREF during the 10 us supply ramp start-up (finding R7) | at most 1.3 | 1.2137 | V | ss_cold temp=125 | 1.1979 | 1.2137 | met on the schematic |
| VREF within 1% again after an EN-low pulse of 2 us (finding R6) | at most 50 | 29.626 | us | ss_cold | 11.73 | 29.626 | met on the schematic |
| VREF at the end of the 2 us EN-low pulse: the reference really went off | at most 0.2 | 8.3452e-05 | V | ff_hot | 1.4079e-05 | 8.3452e-05 | met on the schematic |
| instants where OVR or SEL got through before READY plus the delay, C[7:0] at random levels (finding R4) | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| peak supply current of the test buffer with its TOUT pull-down, at any instant (finding R10) | at most 50 | 23.268 | uA | tt | 19.617 | 23.268 | met on the schematic |
| test buffer supply current with SEL = 00 while the reference runs: the three input followers and their bias, which stay on from a copy of G (finding R31) | at most 2.5 | 1.7061 | uA | ff_hot | 0.65694 | 1.7061 | met on the schematic |
| test buffer error, VBE selected | at least -5, at most 5 | 0.5661 | mV | ff_hot | 0.1391 | 0.5661 | met on the schematic |
| test buffer error, TOPA selected | at least -5, at most 5 | 0.604 | mV | ff_hot | 0.131 | 0.604 | met on the schematic |
| test buffer error, TOPB selected | at least -5, at most 5 | 0.669 | mV | ff_hot | 0.142 | 0.669 | met on the schematic |
| test buffer error, VBE selected, over 10 fixed-seed mismatch samples (finding R20); every sample | at least -5, at most 5 | 2.6915 | mV | tt sample 9 | 0.2216 | 2.6915 | met on the schematic |
| test buffer error, TOPA selected, over 10 fixed-seed mismatch samples (finding R20); every sample | at least -5, at most 5 | 2.657 | mV | tt sample 5 | 0.032 | 2.657 | met on the schematic |
| test buffer error, TOPB selected, over 10 fixed-seed mismatch samples (finding R20); every sample | at least -5, at most 5 | 3.575 | mV | tt sample 9 | 0.085 | 3.575 | met on the schematic |
| test buffer settling to 1 mV into 1 kOhm + 100 pF after a selection | at most 200 | 49.001 | us | ss_cold | 17.645 | 49.001 | met on the schematic |
| charge moved into VBE by the worst selection event (finding R3) | at most 20 | 10.977 | fC | ff_hot | 5.8622 | 10.977 | met on the schematic |
| charge moved into TOPA by the worst selection event (finding R3) | at most 20 | 10.129 | fC | ff_hot | 4.707 | 10.129 | met on the schematic |
| charge moved into TOPB by the worst selection event (finding R3) | at most 20 | 8.9355 | fC | ss_cold | 7.2495 | 8.9355 | met on the schematic |
| level shifter: wrong outputs over its stimulus | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| level shifter static current | at most 100 | 8.9 | nA | ff_hot | 0.052255 | 8.9 | met on the schematic |
| 5 V logic: wrong outputs over its cases (normal, late VDDL, C[7:5] high from power-up, trim paths) | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| READY to READYD set delay of the 5 V logic | at least 2, at most 20 | 5.3408 | us | ss_cold | 5.3408 | 6.1879 | met on the schematic |
| 5 V logic static current, VDD plus VDDL | at most 1.5 | 0.93567 | uA | ff_hot | 0.20403 | 0.93567 | met on the schematic |
| largest tap-to-T resistance of the PMOS tap tree (finding R2) | at most 10 | 6.475 | kOhm | ff_hot | 6.284 | 6.475 | met |
| error amplifier keeps over 40 dB of gain at common mode 1.4 V and 3.5 V (1 = yes) | at least 1 | 1 | flag | tt | 1 | 1 | met |
| error amplifier input offset, sigma of fixed-seed mismatch (budget: 0.9 mV, 1.3 mV at VREF) | at most 0.9 | 0.35111 | mV | tt, sigma of 30 samples | 0.35111 | 0.35111 | met |
| highest VREF over supply ramps of 10 us, 100 us, 1 ms and 10 ms and brown-outs to 2.5, 3.5 and 4.0 V (finding R11) | at most 1.3 | 1.2093 | V | ff_hot | 1.2002 | 1.2093 | met on the schematic |
| ISU current, as a share of its final value, when the start-up pull lets go (plan: 25 to 50%) | at most 0.5 | 0.78893 | ratio | ss_cold | 0.45184 | 0.78893 | missed on the schematic |
| device noise contributions below zero (finding R8) | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| difference of the .noise total from the root-sum-square of the finite device contributions (finding R8) | at most 0.1 | 0 | % | tt | 0 | 0 | met on the schematic |
| error-amplifier loop phase margin at G by double injection, 100 pF on VREF, design target (finding R28) | at least 60 | 62.425 | deg | ff_hot | 62.425 | 72.312 | met on the schematic |
| error-amplifier loop gain margin at G by double injection, 100 pF on VREF (findings R2, R19, R28) | at least 12 | 12.206 | dB | ss_cold | 12.206 | 12.73 | met on the schematic |
| overshoot of T - TOPA after a 1 mV step in series with INP, 100 pF on VREF (finding R19; 13 % is a second-order loop's overshoot at 55 deg of phase margin) | at most 13 | 9.4658 | % | ff_hot | 1.3013 | 9.4658 | met on the schematic |
| largest VREF excursion after 0.5 V VDD steps up and down with 100 ns edges (the datasheet's maximum) | at most 12 | 11.337 | mV | ss_cold | 7.418 | 11.337 | met on the schematic |
| largest VREF excursion after a 1 V VDD step in 1 us, 4.5 to 5.5 V and back, 100 pF on VREF (finding R25) | at most 5 | 22.737 | mV | ss_cold | 16.39 | 22.737 | missed on the schematic |
| VREF back within 1 mV after each of those VDD steps (the datasheet's maximum) | at most 50 | 18.542 | us | ss_cold | 6.8724 | 18.542 | met on the schematic |
| VREF's DC output resistance, from a 100 nA load step (the datasheet's maximum; VREF carries no DC load) | at most 60000 | 45060 | Ohm | ss_cold | 22470 | 45060 | met on the schematic |
| VREF within 1 % of its shift after the 100 nA load step (the datasheet's maximum) | at most 50 | 20.82 | us | ss_cold | 10.42 | 20.82 | met on the schematic |
| box-method tempco with the resistor's tc zeroed, as ngspice runs the kit's own body (for the datasheet; the tempco row is the silicon view) | at most 50 | 75.706 | ppm/C | ss_cold | 67.885 | 75.706 | missed on the schematic (stretch) |
| supply current, test mode off, at every corner (the datasheet's maximum; the specification sets tt only) | at most 250 | 217.89 | uA | ff_hot | 62.602 | 217.89 | met on the schematic |
| highest RSTN_L before VDD comes up, VDDL first (finding R4: reset whenever VDD is absent; 30% of VDDL at 1.62 V) | at most 0.486 | 3.3471e-06 | V | ff_hot | 2.8024e-06 | 3.3471e-06 | met on the schematic |
| VREF at 27 C that gives the least tempco, resistor tc restored (finding R1; printed: the trim sets 1200 mV) | at least 1190, at most 1210 | 1199.5 | mV | tt | 1199.5 | 1199.7 | met on the schematic (stretch) |
| box-method tempco after trim at 27 C over 10 fixed-seed mismatch samples, pnp XTI drawn as documented (finding R17); every sample | at most 50 | 87.974 | ppm/C | tt sample 10 | 11.22 | 87.974 | missed on the schematic |
| sigma of the trimmed tempco over the same 10 samples (printed) | at most 7 | 23.848 | ppm/C | tt, sigma of 10 samples | 23.848 | 23.848 | missed on the schematic (stretch) |
| box-method tempco after trim at 27 C over the same 10 fixed-seed mismatch samples, the kit's own pnp draw (XTI tied to IS; finding R18); every sample | at most 50 | 22.081 | ppm/C | tt sample 4 | 6.719 | 22.081 | met on the schematic |
| sigma of the trimmed tempco over the same 10 samples, the kit's own pnp draw (printed) | at most 7 | 5.1116 | ppm/C | tt, sigma of 10 samples | 5.1116 | 5.1116 | met on the schematic (stretch) |
| smallest step of 1/Rtap between adjacent trim codes over 10 fixed-seed mismatch samples, as a share of 1/Rtap16 (0.29% is the 1.5 mV of trim_monotonic); every sample | at least 0.29 | 0.64457 | % | tt sample 5 | 0.64457 | 0.66041 | met |
| test buffer loop gain margin, 1 kOhm and 100 pF on TOUT, each selection | at least 10 | 36.743 | dB | ff_hot | 36.743 | 40.89 | met on the schematic |
| errors over four power sequences (VDDL first with OVR and SEL shifted in during reset, together, late, absent; supplies cycled between): C7..C5, BEN or TOUT on, VREF 1 mV off the pins' value, over 1.3 V or unsettled, RSTN_L high without VDD or low at the end, no answer after reset (finding R4) | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| test-port words not read back at C7..C0, a code step out of 1.5 to 4.5 mV, VREF moved over 1 mV by OVR at code 16 with TOPA selected, or TOUT over 5 mV off TOPA, with codes 20, 12 and TOPA shifted in through TCK, TDI and TLAT | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| VREF move per code through the test port, (VREF(20) - VREF(12)) / 8 | at least 1.5, at most 4.5 | 3.4888 | mV | tt | 3.4888 | 3.4888 | met on the schematic |
| stack ratio (area times current, geometric mean of the four levels) that the model takes from the core's bench, at 27 C and 5 uA; the design's is 24 | at least 23.5, at most 24.5 | 24.107 | ratio | ff_hot | 24.032 | 24.107 | met on the schematic |
| largest VEB error of the model's pnp unit against its bench, 0.1 to 15 uA, -40 to 125 C | at most 50 | 12.33 | uV | tt | 11.13 | 12.33 | met on the schematic |
<!-- results:end -->

## On a fresh machine

Two commands do all the set-up and the work:

    make typical     # the reference simulated at the typical corner (all 32 trim codes)
    .ci/run          # the tests: installs what they use, runs `make test`

`make test` runs the tests of the measurement, model and report scripts and the
check that every block holds only the specification's devices (tests/),
builds the drawn blocks (`make layout`), then `signoff run` on signoff/core.toml,
signoff/amp.toml, signoff/trim.toml and signoff/bowref.toml. While designing, one bench at one corner:
`make sim BENCH=noise CORNER=tt` (an unknown bench or corner stops with a message
naming the valid ones). Longer runs, outside CI, record their results in doc/:
`make model-yield` (the model's 10,000-draw Monte Carlo, trim search and tester
procedure), `make tempco-mc` (the trimmed tempco over 50 mismatch samples at tt),
`make mismatch-corners` (the untrimmed error and the trimmed tempco over mismatch at
ss_cold and ff_hot), `make crossings` (each block's short benches at the corner
crossings) and `make startup-ramps` (the start-up rows' 100 ms and 1 s supply ramps). `make line-step-schematic` runs the line-step bench on the schematics,
for the datasheet's curve beside the extracted one (`make plots`). `make model CORNER=tt`, `make tport` and `make tport-flow` run the model,
the test port's Icarus benches and its flow alone.

## Tools the project needs

- `signoff`, the machine's sign-off command: it judges every row of the
  specification's check (signoff/bowref.limits.toml, locked), the project's own
  rows (signoff/bowref.toml) and the drawn blocks (signoff/core.toml, amp.toml,
  trim.toml). Its last line is
  the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
  that failed is on the pending list signoff/pending (each row with its best figure
  and reason), which `.ci/run` prints; it is not a sign-off.
- ngspice 45 (with its XSPICE d_cosim and Icarus bridge) and the sky130A kit under
  $PDK_ROOT (g5v0d10v5 MOS, pnp_05v5_W3p40L3p40, res_xhigh_po, cap_mim_m3_1,
  sky130_fd_sc_hd); Magic (the layout script), with netgen and KLayout for signoff's
  LVS and DRC; Icarus Verilog (iverilog, vvp) for the test port's benches and the
  mixed-signal top; Yosys and OpenROAD with the stock flow in $FLOW_HOME for the test
  port's flow; python3 with numpy and scipy (the model; `.ci/run` installs them from
  the package index where missing), make. The layout picture (`make layout-png`)
  needs the klayout Python module ($PYTHON_EXE); the datasheet's plots (`make
  plots`) need matplotlib. Neither is part of the tests.

## Files

- spice/: the blocks (bowref_core, bowref_amp, bowref_startup, bowref_trim,
  bowref_logic5, bowref_ls, bowref_tbuf) and the parents. bowref_trim is generated
  by scripts/gen_trim.py (`make trim`), bowref_logic5 by scripts/gen_logic5.py.
- rtl/: the test port bowref_tport in SystemVerilog; flow/: its flow script through
  the stock OpenROAD flow, with its constraints.
- model/: the model of the reference (bowref_model.py); benches/model_run.py builds
  it from its block benches at a corner and checks it against the transistors.
- layout/: the drawn blocks' scripts (core.py, amp.py, trim.py), each working in its
  own folder under build/layout, and the pictures' script (png.py).
- benches/: the decks and command benches; benches/measure.py computes the figures
  that the command benches print.
- tests/: the tests of the measurement, model, test-port and flow-report scripts, the
  device check of spice/ (test_devices.py), and
  their cases (tests/cases/); tests/faults/: the planted faults, each a patch whose
  first lines call it a deliberate test bug.
- crossings/crossings.toml: the corner crossings (`make crossings`).
- doc/datasheet.md: the datasheet; doc/plots/ and the layout pictures
  doc/bowref_core_layout.png, doc/bowref_amp_layout.png, doc/bowref_trim_layout.png. doc/design_review.rst: the review table. doc/notes.md: design failures
  met, with cause and fix. doc/crossings.md, doc/tempco_mismatch.md, doc/mismatch_corners.md,
  doc/model_yield.md, doc/startup_ramps.md: recorded
  runs, each written by the script named in its first lines.
- signoff/pending: the one list of what is not met or not built yet.
