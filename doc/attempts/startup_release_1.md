# startup_release, attempt 1: a larger sense device

The start-up detector's sense device made larger, for a sharper trip on V(ISU).

Run: `signoff sim signoff/bowref.toml startup_unit --corner ss_cold` (one-stage
amplifier of the first build).

Result: the pull let go later, a worse share of the final ISU current. Not met.
