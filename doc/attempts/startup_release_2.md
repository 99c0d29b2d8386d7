# startup_release, attempt 2: a small sense device with a 1 uA keeper

A small sense device with a keeper of 1 uA on the sense node.

Run: `signoff sim signoff/bowref.toml startup_unit --corner ss_cold` (one-stage
amplifier).

Result: 0.84 of the final ISU current at ss_cold, against 0.5. Not met.
