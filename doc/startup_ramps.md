# bowref start-up from slow supply ramps

## 1. Purpose

The start-up rows startup_ramp_pull and startup_ramp_settle (and their 105 C rows)
ramp VDD and VDDL linearly from 0 V to 4.5 V at 125 C at every corner, and at 105 C
at ss_cold. The pull must be on when the core current first reaches 1 % of its
running value, and VREF must be within 1 % of its running value from 1 ms after the
ramp. The sign-off run holds them with VDD steady from the zero-current state and
with a 30 ms ramp. Ramps of 100 ms and 1 s take 20 minutes to over an hour a run at
ss_cold and ff_hot (Design failures, item 86), so `make startup-ramps` runs them
outside CI against the same limits and records the run below.

## 2. Results

The table below is the last run of `make startup-ramps`. A row that misses is kept as
it was printed.

<!-- results:begin -->
<!-- results:end -->
