# bowref datasheet

## 1. Description

bowref is a low-noise 1.2 V bandgap reference hard macro for the 5 V domain of a
SKY130 power-management chip (VDD 4.5 to 5.5 V, -40 to 125 C). Its main figure is the
integrated output noise from 10 Hz to 10 kHz, 16.0 uVrms at worst. A 1.8 V serial
test port lets the production tester trim it at one temperature, and a test buffer
sends VBE or either stack top to the test pin.

The core is a stacked-junction dVBE. Two emitter-follower stacks of four substrate
pnps (stack A two units a level at 3I, stack B sixteen units a level at I) give
TOPA - TOPB = 4 VT ln 24, 334 mV at 27 C. A two-stage Miller amplifier holds the tap
of a trim ladder under stack B at TOPA, so the core current is I = (TOPA - TOPB) /
Rtap(code). An output branch carries 3I through R2 into QC:

    VREF = VEB(QC) + 3 I R2

Every figure here is simulated. A figure's source is one of these: the whole
reference with the C-only extractions of the three drawn blocks (core, error amplifier,
trim ladder) and the other blocks' schematics ("extracted"), a block alone from its
schematic ("schematic"), the model of section 7 ("model"), the test port's RTL in
Icarus ("RTL"), or the test port after the stock OpenROAD flow ("routed"). Unless a
figure says otherwise it comes from one run, `signoff run signoff/bowref.toml` in the
clean-clone `.ci/run` of commit 371bc10 (the sign-off took 1154 s on 8 cores), with
the drawn blocks signed off alone by signoff/core.toml, amp.toml and trim.toml.
README.md's results table holds every row of that run. Sections 5 to 7 keep the
mismatch, model-yield and trim records of commit dba617b (doc/model_yield.md,
doc/tempco_mismatch.md, doc/mismatch_corners.md), which were not re-run for this build. "Worst" is over the corners tt (5.0 V, 27 C), ss_cold (4.5 V,
-40 C, resistors and capacitors high) and ff_hot (5.5 V, 125 C, resistors and
capacitors low).

## 2. Pins

The macro has these pins.

| Pin | Dir | Domain | Meaning |
|---|---|---|---|
| VDD | supply | 4.5 to 5.5 V | everything but the test port |
| VSS | ground | 0 V | substrate, pnp collectors |
| VDDL | supply | 1.62 to 1.98 V | test port; its good-detector trips at VDDL = VDD/4 |
| EN | in | VDD | 1 on; 0 off, all branches cut and VREF pulled to VSS |
| TRIM[4:0] | in | VDD | offset binary, 16 nominal, 3.49 mV a code |
| TCK, TDI, TLAT | in | VDDL | serial test port (section 3) |
| VREF | out | analog | 1.200 V into 100 pF, no DC load |
| TOUT | out | analog | VBE, TOPA or TOPB into 1 kOhm + 100 pF; pulled to VSS when off |

## 3. Test port

The test port (bowref_tport, SystemVerilog on sky130_fd_sc_hd, supplied from VDDL) is
an 8-bit shift register and a control latch. TDI is sampled on each rising edge of
TCK, most significant bit first. A rising edge of TLAT copies the shift register into
the latch. The tester changes TDI on the falling edge of TCK and raises TLAT at least
one TCK period after the last rising edge of TCK. The timing is closed at 10 MHz. The
latch drives the 5 V logic through level shifters, with the bits below.

| Bit | Name | Meaning |
|---|---|---|
| 7 | OVR | 1: the trim code is TT, not the TRIM pins |
| 6:5 | SEL | 00 off, 01 VBE, 10 TOPA, 11 TOPB on TOUT |
| 4:0 | TT | trim code used while OVR = 1 |

The reset RSTN_L is made inside the macro, in the VDDL domain. It clears the shift
register and the latch, and it stays low until the core runs, EN is high and VDDL is
good, and then for a further 5.3 to 6.2 us (ready_delay). Until then OVR and SEL are
forced off whatever the latch holds, so a port that powers up at random can never move
VREF. RSTN_L is low whenever VDD is absent, with VDDL first, together, late or after a
20 us power cycle (power_sequence, section 4).

## 4. Characteristics

The table gives the worst figure of each row of the specification over the three
corners, and the project's rows that a user of the macro needs. Rows at 27 C run each
corner's process and supply at 27 C.

| Parameter | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| VREF error at 27 C after trim | +-3 mV | -1.44 mV | ss_cold | extracted |
| untrimmed error, code 16, 27 C | +-45 mV | -1.44 mV | ss_cold | extracted |
| untrimmed error, sigma of 50 mismatch samples | 11.25 mV | 2.80 mV | tt | extracted |
| tempco after trim, -40 to 125 C (box) | 50 ppm/C | 7.74 ppm/C | ss_cold | extracted |
| tempco after trim, 10 mismatch samples, the kit's pnp draw | 50 ppm/C | 22.1 ppm/C | tt | extracted |
| output noise, 10 Hz to 10 kHz | 25 uVrms | 15.90 uVrms | ss_cold | extracted |
| PSRR at 1 kHz | 55 dB min | 61.9 dB | ss_cold | extracted |
| loop phase margin at G, 100 pF on VREF | 55 deg min (design 60) | 62.4 deg | ff_hot | extracted |
| loop gain margin at G | 12 dB min | 12.21 dB | ss_cold | extracted |
| loop overshoot, 1 mV step on INP | 13 % | 9.5 % | ff_hot | extracted |
| test buffer phase margin, 1 kOhm + 100 pF | 45 deg min | 55.6 deg | ff_hot | extracted |
| test buffer gain margin | 10 dB min | 36.7 dB | ff_hot | extracted |
| supply current, test mode off | 120 uA (tt) | 110.2 uA | tt | extracted |
| supply current at every corner | 250 uA | 217.9 uA | ff_hot | extracted |
| start-up from a 10 us ramp, VREF within 1% | 50 us | 39.4 us | ss_cold | extracted |
| start-up block current after settling | 1 uA | 0.017 uA | ff_hot | extracted |
| current without the start-up block | 1 uA | 0.76 uA | ff_hot | extracted |
| highest VREF, ramps of 10 us to 10 ms and brown-outs | 1.3 V | 1.209 V | ff_hot | extracted |
| restart after a 2 us EN-low pulse | 50 us | 29.6 us | ss_cold | extracted |
| trim step, smallest | 1.5 mV min | 3.45 mV | ss_cold | extracted |
| trim step, largest | 4.5 mV | 3.53 mV | ff_hot | extracted |
| trim span below code 16 | 48 mV min | 55.8 mV | ss_cold | extracted |
| trim span above code 16 | 45 mV min | 52.0 mV | ss_cold | extracted |
| VREF movement while the test mux switches | 100 uV | 8 uV | tt | extracted |
| test buffer error, VBE, nominal | +-5 mV | 0.57 mV | ff_hot | schematic |
| test buffer error, TOPA, nominal | +-5 mV | 0.60 mV | ff_hot | schematic |
| test buffer error, TOPB, nominal | +-5 mV | 0.67 mV | ff_hot | schematic |
| test buffer error over 10 mismatch samples, VBE | +-5 mV | 2.69 mV | tt | schematic |
| test buffer error over 10 mismatch samples, TOPA | +-5 mV | 2.66 mV | tt | schematic |
| test buffer error over 10 mismatch samples, TOPB | +-5 mV | 3.58 mV | tt | schematic |
| charge into a core node by a selection or BEN event | 20 fC | 11.0 fC | ff_hot | schematic |
| test buffer current with SEL = 00 (followers on) | 2.5 uA | 1.71 uA | ff_hot | extracted |
| line step, 1 V VDD step in 1 us, peak (not met) | 5 mV | 22.7 mV | ss_cold | extracted |
| line transient, 0.5 V VDD step with 100 ns edges, peak | 12 mV | 11.3 mV | ss_cold | extracted |
| line transient, back within 1 mV | 50 us | 18.5 us | ss_cold | extracted |
| DC output resistance (100 nA load step) | 60 kOhm | 45060 Ohm | ss_cold | extracted |
| load step, within 1 % of the shift | 50 us | 20.8 us | ss_cold | extracted |
| error amplifier offset, sigma of 30 mismatch samples | 0.9 mV | 0.35 mV | tt, | extracted amplifier |
| power-sequence errors on the macro | 0 | 0 | tt | extracted, RTL |
| serial trim, VREF step a code through the port | 1.5 to 4.5 mV | 3.49 mV | tt | extracted, RTL |
| model against transistors, trimmed VREF | 2 mV | 0.60 mV | ss_cold | model, extracted |
| test-port bench failures, unknown outputs after reset | 0, 0 | 0, 0 | one run | RTL |
| test-port routing violations | 0 | 0 | one run | routed |
| test-port slack, setup and hold, slow corner | 0 ns min | 30.03, 0.59 ns | ss, -40 C, 1.60 V | routed |
| test-port slack, setup and hold, fast corner | 0 ns min | 30.04, 0.18 ns | ff, -40 C, 1.95 V | routed |

The loop is measured at G, the one node that every path of the loop passes, by a
voltage and a current injection combined by Middlebrook's formula. Its crossover is
101, 89 and 109 kHz (tt, ss_cold, ff_hot). The line and load figures are the
datasheet's own maxima. The curves of section 9 show them at the three corners.

Three stretch figures are missed and three rows of the project are open. The noise is
15.90 uVrms at ss_cold against the stretch 15. The trimmed tempco over mismatch with the
reference card's XTI spread is section 5's, out of reach with its recorded attempts. The
start-up pull lets go at 0.79 of the final ISU current at ss_cold against the plan's
0.5, after the current has peaked (section 8), also out of reach. A 1 V VDD step in 1 us
moves VREF by up to 22.7 mV (ss_cold) against the 5 mV budget, as much on the schematics
as on the extraction: the trim tree's off gates follow VDD (section 8). The open rows
stand in signoff/pending.

## 5. VREF error before and after trim

Untrimmed, VREF is within 1.5 mV of 1.200 V at every corner (-1.26 mV at tt, -1.44 at
ss_cold, -0.87 at ff_hot), and 50 fixed-seed mismatch samples at tt give a sigma of
2.80 mV, so the corner shift plus four sigma stays inside -12.7 to +10.4 mV of the
+-45 mV that the trim span covers. After the trim at 27 C the error is the
remainder of one step, -1.44 mV at worst.

The model's Monte Carlo (doc/model_yield.md, 10,000 draws a corner, `make
model-yield`) gives the population below. It draws the block benches' mismatch
sigmas and each junction's XTI in two ways: as the kit's combined card draws it, the
card that every simulation here runs (XTI = 5 (1 + mm_is), tied to the junction's IS
draw, 0.011 a unit), and with the spread that the kit's older reference card
documents in a commented block, 0.3 a unit.

| Corner | XTI draw | Untrimmed mean, sigma | Trimmed within +-3 mV | Tempco mean, sigma | Tempco worst | Tempco at most 50 ppm/C |
|---|---|---|---|---|---|---|
| tt | combined card | -1.22, 2.54 mV | 100 % | 7.7, 1.4 ppm/C | 16.1 ppm/C | 100 % |
| ss_cold | combined card | -1.38, 2.54 mV | 100 % | 8.1, 1.5 ppm/C | 16.2 ppm/C | 100 % |
| ff_hot | combined card | -0.73, 2.54 mV | 100 % | 8.8, 1.9 ppm/C | 18.6 ppm/C | 100 % |
| tt | reference card | -1.22, 2.54 mV | 100 % | 43.7, 31.8 ppm/C | 208.6 ppm/C | 64.4 % |
| ss_cold | reference card | -1.38, 2.54 mV | 100 % | 43.8, 31.7 ppm/C | 209.6 ppm/C | 64.5 % |
| ff_hot | reference card | -0.73, 2.55 mV | 100 % | 43.8, 31.5 ppm/C | 209.8 ppm/C | 64.4 % |

The two draws differ in the XTI sigma alone, about 28 times apart. XTI tilts a
junction's VEB and leaves its 27 C value, so no trim at one temperature removes it.
With the combined card every draw meets the tempco row, and the 10 mismatch samples of
the sign-off run agree (13.7 ppm/C at worst, sigma 2.3; row tempco_mismatch_kit). With
the reference card's spread the XTI of stack A's eight junctions alone gives 28.9 ppm/C
of the 31.8 sigma, and the same 10 samples give 4 over 50 ppm/C, worst 102.9, sigma
34.6 (row tempco_mismatch). That spread would also rule out the published substrate-pnp
temperature sensors trimmed at one point to about 0.1 C, so it is kept as a
sensitivity: the row is printed as unmet and recorded as out of reach in
signoff/pending.

## 6. Trim and tester procedure

The trim code is offset binary. Code 16 is nominal and each code moves VREF by 3.46 to
3.51 mV, since the ladder's taps are spaced in 1/Rtap. The tester applies code 16,
reads VREF on its own pin at the test temperature and sets

    code = 16 + round((1.200 V - V27) / 3.49 mV)

where V27 is the reading taken to 27 C along the nominal slope (-7.0 uV/C at tt). The
code goes to the TRIM pins, or to TT with OVR = 1 through the test port. The error
budget below is doc/model_yield.md's, with a tester accuracy of 0.2 mV sigma and a
test temperature of 27 +- 3 C taken as assumptions.

| Term | Error, worst case |
|---|---|
| half a step | 1.75 mV |
| tester accuracy, 3 sigma | 0.60 mV |
| test temperature, nominal slope | 0.02 mV |
| test temperature, mismatch slope, 3 sigma | 0.54 mV |
| sum | 2.91 mV (limit 3 mV) |

Over 2,000 model draws with those errors, the worst trimmed error is 2.30 mV.

## 7. Model

The model (model/bowref_model.py) is written as the circuit's equations. A Gummel-Poon
pnp unit is fitted to the unit's own bench (VEB and base current from 0.1 to 15 uA and
-40 to 125 C, 12 uV at worst), and each stack is summed level by level with the base
current of the level above. The stack ratio and the output ratio are taken from the
core's bench, Rtap and R2 from the ladder's, the offset from the amplifier's and the
noise densities from a noise bench, each swept over the core current's span. The
command bench (benches/model_run.py) runs those benches and the whole reference on
transistors at the same corner, trims both at 27 C to the same code and compares them
from -40 to 125 C.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest model minus transistors (limit 2 mV) | 0.06 mV | 0.21 mV | 0.30 mV |
| stack ratio (design 24) | 24.07 | 24.03 | 24.11 |
| trim code, model and transistors | 16, 16 | 16, 16 | 16, 16 |
| noise, model | 15.1 uVrms | 16.0 uVrms | 13.9 uVrms |
| noise, .noise on transistors | 15.4 uVrms | 16.0 uVrms | 14.6 uVrms |

The largest noise sources at tt, by the model, are the amplifier (7.6 uVrms), the B4
mirror branch that feeds the ladder (6.7), the bottom junctions of stack B (6.2) and
stack A (5.5), and Rtap's thermal noise (5.0). Only each stack's bottom junction gives
its base flicker noise, because in the junctions above it that current returns through
the emitter below.

## 8. Application notes

- **DC load.** VREF's DC output resistance is R2 + VT / (3 I), 33.1 kOhm at tt (22.5
  at ff_hot, 45.1 at ss_cold, from a 100 nA load step), so 1 uA of DC load moves VREF
  by about 33 mV. With the 100 pF load this is a pole near 48 kHz.
- **Resistor temperature coefficient.** The kit's res_xhigh_po has tc1 = -2.47e-3/K in
  its model card, and ngspice drops it from the kit's behavioural body. Every bench of
  the whole reference therefore gives the resistor a linear body with the kit's value,
  tc and mismatch, so the tempco row is the silicon view. The core current then rises
  about as T^1.8 (model, tt: 3.38 uA at -40 C, 8.77 uA at 125 C). With the tc zeroed
  the same trim gives 67.8 to 75.7 ppm/C (tempco_notc), since the design is centred
  where the bracket's zero slope sits with the tc, at 1199.5 to 1199.7 mV (zeroslope).
- **Power-up.** VREF never exceeds 1.3 V on supply ramps of 10 us to 10 ms, brown-outs
  to 2.5, 3.5 and 4.0 V, or an EN pulse (1.201 V at worst). Until READYD the test port
  is held in reset and its overrides are forced off.
- **Start-up release.** While the start-up pull holds G down on the supply ramp, the core
  current rises from 20% to 110% of its final value in 0.5 us, faster than the
  detector's 0.8 us lag, so the pull lets go after the peak (0.79 of the final current
  at ss_cold, 0.45 at ff_hot). VREF does not overshoot (1.214 V at worst).
- **Supply steps.** A 0.5 V step of VDD with 100 ns edges moves VREF by 11.3 mV at
  worst (ss_cold), and VREF is back within 1 mV in 18.5 us; the settled shift is under
  0.3 mV. A 1 V step in 1 us moves it by 16.4 to 22.7 mV (line_step), against a budget
  of 5 mV that is not met: the trim tree's off gates are driven to VDD and carry the
  step into the ladder tap. A chip whose VDD steps this fast should filter VDD or
  VREF's load side.
- **Test buffer.** Each core node drives the gate of its own g5v0d10v5 source
  follower (NMOS on TOPA and TOPB, PMOS on VBE), which runs from a copy of G whenever
  the core does, so neither SEL nor BEN changes the charge on a core node's gate; the
  mux switches only the followers' outputs into one shared pair (Design failures,
  items 63 to 70). The followers draw about 0.9 uA at tt with the buffer off; it counts
  in the supply current. The VBE follower's hold capacitor charges slowly after
  power-up, so the tester selects a node no sooner than 100 us after VREF has
  settled.

## 9. Curves

Every curve below was drawn by scripts/plots.py (`make plots`) from the folders of the
run named in section 1.

![VREF against temperature after trim, three corners and ten mismatch samples at tt](plots/vref_vs_temp.png)

![VREF against trim code at 27 C](plots/vref_vs_code.png)

![VREF noise density](plots/noise_density.png)

![PSRR and loop gain against frequency](plots/psrr_loop.png)

![VREF at start-up from a 10 us ramp, -40 and 125 C](plots/startup.png)

![VREF after VDD steps both ways and a 100 nA load step](plots/line_load.png)

![VREF over a 1 V VDD step in 1 us, extracted beside schematic](plots/line_step.png)

![Model minus transistors, trimmed VREF against temperature](plots/model_agreement.png)

## 10. Layout

Three blocks are drawn in Magic from the kit's devices, each by its own script, and
signed off alone with DRC clean, LVS matched, one row on its extraction at every
corner and one planted layout fault caught. Every bench of the whole reference
simulates their C-only extractions. Their sizes are given below.

| Block | Script | Size | Signed off by, own row |
|---|---|---|---|
| bowref_core | layout/core.py | 379.7 x 144.5 um (0.055 mm2) | signoff/core.toml, core_dvbe |
| bowref_amp | layout/amp.py | 505.8 x 250.4 um (0.127 mm2) | signoff/amp.toml, amp_dc_gain |
| bowref_trim | layout/trim.py | 259.5 x 182.7 um (0.047 mm2) | signoff/trim.toml, ladder_step_min |

The core's pnp_05v5_W3p40L3p40 units sit in a common-centroid array on a 15 by 9
grid, 76 of them working (stack A's two units a level among their level's sixteen
stack B units, QC's four in the middle row) and dummies in the other places, the outer
ring among them. The mirror array's mains are interdigitated with end dummies and
their cascodes beside them, inside guard rings.

The error amplifier's input pair is a common-centroid cross-quad of eight 20/8
fingers a device over two rows, with dummies at both ends, and its loads are
interdigitated ABBA. Cc is one array of 72 MIM units of 30 x 30 um (130 pF), and
CG's twelve units (22 pF from G to VDD) sit in a row above it. A metal2 plane on VDD
lies under both arrays, so that the bottom plates of G and cz face VDD and not the
substrate (G keeps 78 fF and cz 20 fF to VSS in the extraction); the loads, the second
stage, the bias, the G keeper, the headroom clamps and both resistors sit under the
arrays, below the plane, routed in metal1 and local interconnect. The input pair stays
beside them, off the plane, so that T and TOPA take no capacitance from VDD. The two
headroom clamps sit in their own deep n-wells, each p-well on its source. The arrays'
footprint holds only the plane and the layers above it, so the macro can place them
over other blocks. The extraction adds several pF from G to cz over the MIM array,
since Magic's rules count the metal4 over metal3 under each top plate (Design
failures, item 50); the loop rows are judged with it.

The trim is one array of 5.73 um res_xhigh_po units in three rows: RLO and R2
interleaved with end dummies, so that R2 / Rtap tracks, and the ladder in two rows,
each with its leaf PMOS beside its taps. The tap tree's branches sit in a row above.
Its segments are 0.95 to 1.48 um long, 390 to 530 Ohm, of which 53 Ohm are the two
heads. Every device has its own guard ring, and every port of each block is labelled on
metal. The pictures are made by layout/png.py (`make layout-png`).

![bowref_core layout](bowref_core_layout.png)

![bowref_amp layout](bowref_amp_layout.png)

![bowref_trim layout](bowref_trim_layout.png)
