# bowref: a low-noise 1.2 V bandgap reference hard macro (SKY130, 5 V domain).
# The sign-off command `signoff` is a tool this project needs (see README.md).
#
#   make typical                     the reference simulated at the typical corner (trim sweep)
#   make layout                      build/layout/bowref_core.gds from layout/core.py (Magic)
#   make layout-png                  doc/bowref_core_layout.png from the built layout (KLayout)
#   make test                        the measurement scripts' tests, the layout, then the sign-off runs: the core, then every bench
#   make sim BENCH=noise CORNER=tt   one bench at one corner, while designing
#   make table                       README's results table from the last sign-off run
#   make plots                       doc/plots/*.png from the last sign-off run (needs matplotlib)
#   make trim                        regenerate spice/bowref_trim.spice (scripts/gen_trim.py)
#   make logic5                      regenerate spice/bowref_logic5.spice (scripts/gen_logic5.py)
#   make tempco-mc                   trimmed tempco over 50 mismatch samples, recorded in doc/tempco_mismatch.md
#   make crossings                   each block's short benches at the corner crossings, recorded in doc/crossings.md

CONFIG  := signoff/bowref.toml
BENCHES := untrim trim tempco noise psrr loop idd startup zero mux tempco_notc zeroslope zeroslope_notc enpulse powerup sat amp_ol startup_unit trim_ladder logic5_func ls_func tbuf_func tbuf_inject tbuf_loop vref_ceiling core_dvbe
CORNERS := tt ss_cold ff_hot
BENCH   ?= trim
CORNER  ?= tt

.PHONY: typical layout layout-png test sim table plots trim logic5 check-args tempco-mc crossings

typical: layout
	signoff sim $(CONFIG) trim --corner tt

PYTHON_EXE ?= python3

layout:
	python3 layout/core.py

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/bowref_core.gds doc/bowref_core_layout.png 900

# the core first: a failed core stops make, so its verdict is the last one printed
test: layout
	python3 tests/test_measure.py
	signoff run signoff/core.toml
	signoff run $(CONFIG)

check-args:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "make sim: unknown bench '$(BENCH)'; benches: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make sim: unknown corner '$(CORNER)'; corners: $(CORNERS)" >&2; exit 2;; esac

sim: check-args layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

table:
	python3 scripts/results_table.py build/signoff/bowref/spec/table.md README.md

plots:
	python3 scripts/plots.py build/signoff/bowref/spec

trim:
	python3 scripts/gen_trim.py

logic5:
	python3 scripts/gen_logic5.py

MC_RUN := signoff sim $(CONFIG) tempco --corner tt --samples 50 --out build/tempco-mc

tempco-mc: layout
	$(MC_RUN)
	python3 scripts/record_mc.py build/tempco-mc/spec/values.csv "$(MC_RUN)"

CROSS_RUN := signoff run crossings/crossings.toml --only spec --out build/crossings

crossings: layout
	$(CROSS_RUN) || true
	python3 scripts/results_table.py build/crossings/spec/table.md doc/crossings.md "$(CROSS_RUN)"
