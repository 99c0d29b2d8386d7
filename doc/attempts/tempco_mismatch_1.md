# tempco_mismatch, attempt 1: one stack A unit a level

Stack A with one pnp_05v5_W3p40L3p40 unit a level at 3I, stack B with eight a level at
I, every pnp drawing XTI with the kit reference card's sigma of 0.3 a unit
(benches/pnp_mismatch.inc).

Run: `signoff sim signoff/bowref.toml tempco --corner tt --samples 10`, each sample
trimmed at 27 C and swept from -40 to 125 C.

Result: 3 of 10 samples over 50 ppm/C, worst 251 ppm/C, sigma 72 ppm/C. Not met.
Drawing XTI on one junction group at a time (10 samples each) gave stack A 50 ppm/C
of sigma, stack B 27 and QC 16 (Design failures, item 23).
