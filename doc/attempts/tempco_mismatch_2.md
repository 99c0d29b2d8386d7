# tempco_mismatch, attempt 2: two stack A units a level

Stack A with two units a level, stack B with sixteen (the design since), XTI drawn as
in attempt 1.

Run: `signoff sim signoff/bowref.toml tempco --corner tt --samples 10`.

Result: 6 of 10 over 50 ppm/C, worst 184 ppm/C, sigma 50 ppm/C. With the zero slope
centred (Design failures, item 24) the same samples gave 4 of 10 over, worst 97.9,
sigma 31.8 (clean-clone CI run of e90c979); with the drawn amplifier and trim, 102.9
and 34.6 (signoff run signoff/bowref.toml on commit dba617b). Not met.
