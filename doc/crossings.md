# bowref corner crossings

## 1. Purpose

The sign-off corners (tt, ss_cold, ff_hot) put process, supply, temperature and the
passives at their worst together. The crossings below pull them apart: slow and cold
with the passives low, slow and cold at high supply, slow and hot at low supply, fast
and hot at low supply, fast and hot with the passives high, fast and cold at low supply,
and the skewed processes sf and fs at 27 C. Each block's shortest benches run there once,
outside CI, against the same limits as the sign-off rows (crossings/crossings.toml).

## 2. Results

The table below is the last run of `make crossings`. A row that misses is kept as it
was printed; section 3 says what was done about each.

<!-- results:begin -->
<!-- results:end -->

## 3. Misses and what was done
