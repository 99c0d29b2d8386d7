# tempco_mismatch, attempt 3: four stack A units a level

Stack A with four units a level, stack B with 32 and QC with 8, XTI drawn as in
attempt 1.

Run: `signoff sim signoff/bowref.toml tempco --corner tt --samples 10`.

Result: 3 of 10 over 50 ppm/C, worst 91 ppm/C, sigma 27 ppm/C. Not met. Every sample
under 50 ppm/C needs a sigma near 12 ppm/C, about 32 stack A units a level, 256 stack
B units a level and 24 QC units (about 1,200 units), where a stack B unit would run at
20 nA; out of reach at the supply current that the specification allows. With the
kit's own pnp draw the same samples hold (row tempco_mismatch_kit).
