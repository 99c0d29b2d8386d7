# line_step_peak, attempt 4: the rail's time constant

The rail of attempts 2 and 3 (4.5 MOhm, 5.4 pF, about 25 us) slowed the trim after
power-up: test_mux read 480 uV at ss_cold, since VREF was still moving when the mux
bench starts at 150 us, and the trimmed error at ss_cold moved by one code (1.70 mV
against -1.43). The resistance was cut to 0.9 MOhm (about 5 us).

Run: `signoff sim signoff/bowref.toml line_step mux trim serial_trim --corner
tt,ss_cold,ff_hot`, extracted core, amplifier and trim.

Result: line_step 7.7, 6.7 and 10.1 mV (tt, ss_cold, ff_hot); test_mux 8 uV; the trim
rows as before (trimmed error -1.44 mV at worst). But powerup_forced read 4 at ss_cold
in the clean-clone CI run of c4ba487: at the end of the 10 us supply ramp VDDT lagged
VDD by about 2 V, so the tree saw a wrong code before READYD (finding R4). Analysis: a
rail slow enough to hide a 1 us step from the tree is too slow for the trim at
power-up, so a passive filter alone cannot meet both. The rail was removed; the line
step is back to 20.0, 22.7 and 16.4 mV. Not met. Next: a rail that follows VDD within a
few hundred mV at power-up and on falling edges (a clamp) but filters rising steps, or
an off level for the tree that does not follow VDD.
