# startup_release, attempt 3: Cc 83 to 62 pF

The amplifier's compensation reduced from 83 to 62 pF, so that G settles sooner after
the pull lets go.

Run: `signoff sim signoff/bowref.toml startup_unit --corner ss_cold` (one-stage
amplifier).

Result: 0.64 at ss_cold. Not met.
