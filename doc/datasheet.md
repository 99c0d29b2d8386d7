# bowref datasheet

## 1. Description

bowref is a low-noise 1.2 V bandgap reference hard macro for the 5 V domain of a
SKY130 power-management chip (VDD 4.5 to 5.5 V, -40 to 125 C). A 1.8 V serial test
port lets the production tester trim it at one temperature; a test buffer sends VBE
or either stack top to the test pin.

The figures in this datasheet are simulated. The core (the pnp array and its mirror
array) is drawn and every bench of the whole reference simulates its C-only
extraction; the other blocks are simulated from their schematics. Unless a figure
says otherwise it comes from the sign-off run named in section 3, and "worst" is
over the corners tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C, resistors and capacitors
high) and ff_hot (5.5 V, 125 C, resistors and capacitors low).

## 2. Pins

The macro's pins are these; the test port (bowref_tport) is not built yet, so C[7:0]
are pins of the analog part.

| Pin | Dir | Domain | Meaning |
|---|---|---|---|
| VDD | supply | 4.5 to 5.5 V | everything but the test port |
| VSS | ground | 0 V | substrate, pnp collectors |
| VDDL | supply | 1.62 to 1.98 V | test port; its good-detector trips at VDDL = VDD/4 |
| EN | in | VDD | 1 on; 0 off: all branches cut, VREF pulled to VSS |
| TRIM[4:0] | in | VDD | offset binary, 16 nominal, 3.5 mV a code |
| C[7:0] | in | VDDL | the test port's latch: [7] OVR, [6:5] SEL, [4:0] TT |
| RSTN_L | out | VDDL | the test port's reset: low until READYD (READY, then 4 to 6 us) |
| VREF | out | analog | 1.200 V into 100 pF, no DC load |
| TOUT | out | analog | VBE, TOPA or TOPB (SEL 01, 10, 11) into 1 kOhm + 100 pF; off: pulled to VSS |

## 3. Characteristics

The table gives the worst figure over the three corners of each main row. Every
figure was made by one run: `.ci/run` on a clean clone of commit 95346d8 (`signoff
run signoff/core.toml`, then `signoff run signoff/bowref.toml`; 816 s on 8 cores).
README.md's results table holds every row of that run.

| Parameter | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| VREF error at 27 C after trim | +-3 mV | -1.43 mV | ss_cold | trim |
| untrimmed error, code 16 | +-45 mV | -1.43 mV | ss_cold | untrim |
| untrimmed error, sigma of 50 mismatch samples | 11.25 mV | 1.85 mV | tt | untrim |
| tempco after trim, -40 to 125 C (box) | 50 ppm/C | 7.64 ppm/C | ss_cold | tempco |
| output noise, 10 Hz to 10 kHz | 25 uVrms | 15.99 uVrms | ss_cold | noise |
| PSRR at 1 kHz | 55 dB min | 62.8 dB | ss_cold | psrr |
| loop phase margin, 100 pF on VREF | 55 deg min | 70.2 deg | ff_hot | loop |
| loop gain margin | 10 dB min | 13.2 dB | ss_cold | loop |
| supply current, test mode off | 120 uA (tt) | 115.7 uA | tt | idd |
| supply current at every corner | 250 uA | 229.2 uA | ff_hot | idd |
| start-up, 10 us ramp, to VREF within 1% | 50 us | 37.9 us | ss_cold, -40 C | startup |
| highest VREF during start-up | 1.3 V | 1.198 V | ff_hot, -40 C | startup |
| highest VREF over ramps of 10 us to 10 ms and brown-outs | 1.3 V | 1.201 V | tt | vref_ceiling |
| restart after a 2 us EN-low pulse | 50 us | 26.1 us | ss_cold | enpulse |
| current with the start-up block left out | 1 uA | 0.75 uA | ff_hot | zero |
| trim step (smallest, largest) | 1.5 to 4.5 mV | 3.46, 3.51 mV | ss_cold, tt | trim |
| trim span below and above code 16 | 48, 45 mV min | 55.8, 52.1 mV | ss_cold | trim |
| VREF movement when the test mux switches | 100 uV | 3 uV | tt | mux |
| test buffer error (VBE, TOPA, TOPB) | +-5 mV | 0.46, 0.75, 0.54 mV | ff_hot | tbuf_func |
| test buffer phase margin, 1 kOhm + 100 pF | 45 deg min | 72.2 deg | ff_hot | tbuf_loop |

## 4. Mismatch

The untrimmed error is far inside its limit over mismatch; the trimmed tempco is not.
The benches draw the kit's pnp IS and BF spreads through its own card and, on top,
the XTI spread that the kit's reference card documents (0.3 a unit), which no trim at
one temperature removes. The figures below come from the runs recorded in doc/.

| Figure | tt | ss_cold | ff_hot | Record |
|---|---|---|---|---|
| untrimmed error, 50 samples: mean, sigma (mV) | see section 3 | -1.29, 1.94 | -0.77, 1.75 | mismatch_corners.md |
| trimmed tempco, 50 samples at tt, 10 at the others: mean, sigma, worst (ppm/C) | 39.6, 31.3, 130.6 | 47.1, 32.1, 98.5 | 47.5, 31.6, 98.9 | tempco_mismatch.md, mismatch_corners.md |
| samples over 50 ppm/C | 18 of 50 | 4 of 10 | 4 of 10 | the same |

The trimmed tempco over mismatch is the one binding shortfall of the design so far; it
stays open in signoff/pending with three recorded attempts (doc/notes.md, item 23).

## 5. Notes for the user

- **DC load.** VREF's DC output resistance is R2 + 1/gm(QC), about 33 kOhm by
  calculation (R2 is 31.5 kOhm; not a bench figure): 1 uA of DC load moves VREF by
  about 33 mV. With the 100 pF load this is a pole near 48 kHz.
- **Resistor temperature coefficient.** The kit's res_xhigh_po has tc1 = -2.47e-3/K
  (its model card); ngspice drops it from the kit's behavioural body, so every bench
  of the whole reference gives the resistor a linear body with the kit's value, tc and
  mismatch. The tempco row is therefore the silicon view. With the tc zeroed the same
  trim gives 67.8 to 75.7 ppm/C (tempco_notc, printed): the design is centred on the
  silicon view, where the bracket's zero slope sits at 1199.5 to 1199.7 mV (zeroslope).
- **Power-up.** Until READY (core running, EN, VDDL good) has been high for 4 to 6 us,
  OVR and SEL are forced off whatever C[7:0] says, and RSTN_L is held low; it is low
  whenever VDD is absent.
- **Start-up release.** The start-up pull lets go later than planned (at 0.46 to 1.05
  of the final ISU current, plan at most 0.5; open in signoff/pending); VREF does not
  overshoot (section 3).

## 6. Layout

The core is drawn by layout/core.py in Magic: a common-centroid array of
pnp_05v5_W3p40L3p40 units on a 15 by 9 grid, 76 of them working (stack A two units a
level among its level's sixteen stack B units, QC's four in the middle row) and
dummies in the other places, the outer ring among them; the mirror array's mains interdigitated with end dummies and
their cascodes beside them, guard rings, every port labelled on metal. It measures
379.7 by 144.5 um (0.055 mm2). signoff/core.toml signs it off alone: DRC clean, LVS
matched, and the core row (core_dvbe) met on the extraction at every corner.

![bowref_core layout](bowref_core_layout.png)

## 7. Plots

- doc/plots/vref_vs_temp.png: VREF against temperature after the 27 C trim, three
  corners (tempco bench).
- doc/plots/vref_vs_code.png: VREF against trim code at 27 C (trim bench).

Both are drawn by scripts/plots.py (`make plots`) from the logs of the run named in
section 3.
