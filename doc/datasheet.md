# bowref datasheet (simulated, schematic; not yet drawn)

bowref: a low-noise 1.2 V bandgap reference hard macro for the 5 V domain of a
SKY130 power-management chip. All figures are simulated on the schematic netlists
(no layout is drawn yet) by the sign-off run named in README.md's results table;
"worst" is over the corners tt (5.0 V, 27 C), ss_cold (4.5 V, -40 C, res and cap
high) and ff_hot (5.5 V, 125 C, res and cap low).

## Pins

| Pin | Dir | Domain | Meaning |
|---|---|---|---|
| VDD | supply | 4.5 to 5.5 V | everything but the test port |
| VSS | ground | 0 V | substrate, pnp collectors |
| VDDL | supply | 1.62 to 1.98 V | test port; its good-detector trips at VDDL = VDD/4 |
| EN | in | VDD | 1 on; 0 off: all branches cut, VREF pulled to VSS |
| TRIM[4:0] | in | VDD | offset binary, 16 nominal, 3.5 mV a code (0 = -56 mV, 31 = +53 mV) |
| C[7:0] | in | VDDL | the test port's latch (bowref_tport, not built): [7] OVR, [6:5] SEL, [4:0] TT |
| RSTN_L | out | VDDL | the test port's reset: low until READY (core running, EN, VDDL good) |
| VREF | out | analog | 1.200 V into 100 pF, no DC load |
| TOUT | out | analog | VBE, TOPA or TOPB (SEL 01, 10, 11) into 1 kOhm + 100 pF; off: pulled to VSS by about 26 uA |

## Characteristics (worst over corners, from the sign-off run)

| Parameter | Value | Condition / bench |
|---|---|---|
| VREF after trim at 27 C | 1.200 V, error -1.1 to +1.5 mV | trim |
| untrimmed error, code 16 | +0.8 to +2.5 mV; sigma 2.5 mV (50 mismatch samples, tt) | untrim |
| tempco after trim, -40 to 125 C | 28.5 to 34.0 ppm/C (box) | tempco, resistor tc restored |
| output noise, 10 Hz to 10 kHz | 15.1 to 16.4 uVrms | noise, 100 pF |
| PSRR at 1 kHz | 62.5 dB or more | psrr |
| loop phase / gain margin | 70 deg / 13.6 dB or more | loop, 100 pF on VREF |
| supply current, test mode off | 112.9 uA at tt; 63.7 uA (ss_cold) to 224.8 uA (ff_hot, 125 C) | idd |
| start-up, 10 us ramp to VREF within 1% | 42.6 us (ss_cold), overshoot none (peak 1.207 V) | startup |
| restart after a 2 us EN-low pulse | 34.9 us | enpulse |
| current without the start-up block | 0.75 uA (ff_hot): the zero state holds | zero |
| trim step | 3.51 to 3.56 mV; span -56.4 / +52.7 mV | trim |
| VREF movement when the test mux switches | 3 uV | mux |
| test buffer error / settling | under 0.8 mV / 37.7 us to 1 mV | tbuf_func |

## Notes for the user

- **DC load.** VREF's DC output resistance is R2 + 1/gm(QC), about 33 kOhm: 1 uA of DC
  load moves VREF by about 33 mV. With the 100 pF load this is a pole near 48 kHz.
- **Resistor temperature coefficient.** The kit's res_xhigh_po has tc1 = -2.47e-3/K
  (its model card; ngspice drops it from the kit's behavioural body). It makes the
  PTAT current I = 4 VT ln24 / Rtap rise faster than T: from -40 to 125 C, I grows by
  about 2.6 times where a tc-free resistor would give 1.7 times, which is why the
  supply current at ff_hot, 125 C is twice that at tt. It also moves the bracket's
  zero-slope voltage from 1217.2 mV (tc dropped; `make sim BENCH=zeroslope_notc`,
  tt) to 1189.1 to 1191.4 mV (tc restored; zeroslope, every corner), below 1.200 V;
  the design is centred on the silicon (tc restored) view. With the tc zeroed, the
  same trim gives 47.6 to 54.0 ppm/C (tempco_notc).
- **Power-up.** Until READY has been high for 5 to 6 us, OVR and SEL are forced off
  whatever C[7:0] says; RSTN_L is held low while VDD or READY is absent.

## Plots

- doc/plots/vref_vs_temp.png: VREF against temperature after the 27 C trim, three
  corners (tempco bench).
- doc/plots/vref_vs_code.png: VREF against trim code at 27 C (trim bench).

Both are drawn by scripts/plots.py (`make plots`) from the logs of the sign-off run named in README.md's results table.
