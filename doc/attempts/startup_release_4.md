# startup_release, attempt 4: sense resistor 14.2 to 18.9 MOhm

The detector's sense resistor raised from 14.2 to 18.9 MOhm, for a trip at a lower
share of the current.

Run: `signoff sim signoff/bowref.toml startup_unit --corner ss_cold`.

Result: 0.60 at ss_cold with the one-stage amplifier; 1.05 with the two-stage
amplifier (clean-clone CI run of e90c979) and 0.93 with CG and the drawn amplifier and
trim (signoff run signoff/bowref.toml on commit dba617b). Analysis: the core current
rises from 20 % to 110 % of its final value in 0.5 us while the detector's lag is
0.8 us (Design failures, item 43). VREF never overshoots (startup_overshoot,
vref_ceiling). Not met.
