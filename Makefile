#-------------------------------------------------------------------------------
# Makefile  bowref build, simulation and records
#-------------------------------------------------------------------------------

CONFIG  := signoff/bowref.toml
BENCHES := untrim trim tempco tempco_kit noise psrr loop loop_step line_load line_step idd startup zero mux tempco_notc zeroslope zeroslope_notc enpulse powerup startup_ramp zero_hold sat amp_ol startup_unit trim_ladder logic5_func ls_func tbuf_func tbuf_inject tbuf_loop vref_ceiling core_dvbe tport_flow model model_mismatch power_sequence serial_trim tport
CORNERS := tt ss_cold ff_hot
BENCH   ?= trim
CORNER  ?= tt

.PHONY: typical layout layout-png test sim table plots line-step-schematic trim logic5 check-args tempco-mc mismatch-corners crossings startup-ramps tport tport-flow model model-yield

typical: layout
	signoff sim $(CONFIG) trim --corner tt

PYTHON_EXE ?= python3

layout:
	python3 layout/core.py
	python3 layout/amp.py
	python3 layout/trim.py

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/bowref_core.gds doc/bowref_core_layout.png 900
	$(PYTHON_EXE) layout/png.py build/layout/bowref_amp.gds doc/bowref_amp_layout.png 1400
	$(PYTHON_EXE) layout/png.py build/layout/bowref_trim.gds doc/bowref_trim_layout.png 900

# the core first: a failed core stops make, so its verdict is the last one printed
test: layout
	python3 tests/test_measure.py
	python3 tests/test_model.py
	python3 tests/test_tport_run.py
	python3 tests/test_flow_reports.py
	python3 tests/test_devices.py
	signoff run signoff/core.toml
	signoff run signoff/amp.toml
	signoff run signoff/trim.toml
	signoff run $(CONFIG)

check-args:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "make sim: unknown bench '$(BENCH)'; benches: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make sim: unknown corner '$(CORNER)'; corners: $(CORNERS)" >&2; exit 2;; esac

sim: check-args layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

REVIEW_ROWS := tempco,phase_margin,phase_margin_design,gain_margin,line_step_peak,line_transient_peak,loop_step_overshoot,tbuf_phase_margin,tbuf_gain_margin,tbuf_error_vbe_mismatch,tbuf_error_topa_mismatch,tbuf_error_topb_mismatch,trimmed_error,trim_monotonic,trim_step,psrr,tree_resistance,test_mux,tbuf_charge_vbe,tbuf_charge_topa,tbuf_charge_topb,powerup_forced,reset_before_vdd,logic5_function,zero_state,zero_state_hold,startup_ramp_pull,startup_ramp_settle,startup_ramp_pull_105,startup_ramp_settle_105,startup_current,en_restart,en_off,startup_time,startup_overshoot,startup_release,noise,noise_contributions,noise_accounted,cascode_saturation,tbuf_current,tbuf_off_current,vref_ceiling,supply_current,amp_common_mode,amp_offset_sigma,untrimmed_high,untrimmed_low,untrimmed_sigma,tempco_mismatch,tempco_mismatch_kit,power_sequence,model_agreement,model_stack_ratio
RUN_NAME ?= signoff run signoff/bowref.toml
COMMIT   ?= $(shell git describe --always --dirty)

table:
	python3 scripts/results_table.py build/signoff/bowref/spec/table.md README.md "$(RUN_NAME)" $(COMMIT)
	python3 scripts/results_table.py build/signoff/bowref/report.json doc/design_review.rst "$(RUN_NAME)" $(COMMIT) --rows $(REVIEW_ROWS)

LINE_STEP_SCHEMATIC := signoff sim $(CONFIG) line_step --schematic --corner tt,ss_cold,ff_hot --out build/line-step-schematic

# the line step on the schematics, for the datasheet's curve beside the extracted one
line-step-schematic:
	$(LINE_STEP_SCHEMATIC) || true

plots:
	python3 scripts/plots.py build/signoff/bowref/spec --schematic build/line-step-schematic/spec --run "$(RUN_NAME), commit $(COMMIT)"

trim:
	python3 scripts/gen_trim.py

logic5:
	python3 scripts/gen_logic5.py

MC_RUN := signoff sim $(CONFIG) tempco --corner tt --samples 50 --out build/tempco-mc

# the run exits 1 when a row misses; the recorder then judges and records it, and fails
# if the run left no figures (its folder is emptied first)
tempco-mc: layout
	rm -rf build/tempco-mc
	$(MC_RUN) || true
	python3 scripts/record_mc.py --out doc/tempco_mismatch.md \
	  --title "Trimmed tempco over mismatch, long run" \
	  --intro "Each sample is one fixed-seed mismatch draw at the tt corner on the extracted core, pnp IS, BF and XTI drawn as the kit's reference card documents (benches/pnp_mismatch.inc), trimmed at 27 C by the tempco bench's code search and swept from -40 to 125 C." \
	  --run tempco_mismatch tt every 50 ppm/C build/tempco-mc/spec/values.csv "$(MC_RUN)"

MMC_UNTRIM = signoff sim $(CONFIG) untrim --corner $(1) --samples 50 --out build/mmc-untrim-$(1)
MMC_TEMPCO = signoff sim $(CONFIG) tempco --corner $(1) --samples 10 --out build/mmc-tempco-$(1)

mismatch-corners: layout
	rm -rf build/mmc-*
	$(call MMC_UNTRIM,ss_cold) || true
	$(call MMC_UNTRIM,ff_hot) || true
	$(call MMC_TEMPCO,ss_cold) || true
	$(call MMC_TEMPCO,ff_hot) || true
	python3 scripts/record_mc.py --out doc/mismatch_corners.md \
	  --title "Mismatch at the outer corners" \
	  --intro "The specification's sample rows run at tt; these runs take the same fixed seeds to ss_cold and ff_hot on the extracted core, pnp IS, BF and XTI drawn as the kit's reference card documents. The untrimmed error is judged as its goal rows judge it at tt (mean plus and minus four sigma within 45 mV), the trimmed tempco as its row does (every sample at most 50 ppm/C)." \
	  --run untrimmed_error_mv ss_cold spread 45 mV build/mmc-untrim-ss_cold/spec/untrim "$(call MMC_UNTRIM,ss_cold)" \
	  --run untrimmed_error_mv ff_hot spread 45 mV build/mmc-untrim-ff_hot/spec/untrim "$(call MMC_UNTRIM,ff_hot)" \
	  --run tempco_mismatch ss_cold every 50 ppm/C build/mmc-tempco-ss_cold/spec/values.csv "$(call MMC_TEMPCO,ss_cold)" \
	  --run tempco_mismatch ff_hot every 50 ppm/C build/mmc-tempco-ff_hot/spec/values.csv "$(call MMC_TEMPCO,ff_hot)"

CROSS_RUN := signoff run crossings/crossings.toml --only spec --out build/crossings
RAMPS_RUN := signoff sim $(CONFIG) startup_ramp --at tramp=0.1,1.0 --out build/startup-ramps

crossings: layout
	$(CROSS_RUN) || true
	python3 scripts/results_table.py build/crossings/spec/table.md doc/crossings.md "$(CROSS_RUN)"

# the start-up rows' slow ramps, 20 minutes to over an hour a run (Design failures,
# item 86); the run exits 1 when a row misses, and the table records it
startup-ramps: layout
	$(RAMPS_RUN) || true
	python3 scripts/results_table.py build/startup-ramps/spec/table.md doc/startup_ramps.md "$(RAMPS_RUN)"

model: check-args layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model-$(CORNER)

MODEL_RUN    = signoff sim $(CONFIG) model --corner $(1) --out build/model-$(1)
MISMATCH_RUN = signoff sim $(CONFIG) model_mismatch --corner tt --samples 30 --out build/model-mismatch

# the runs exit 1 when a row misses; the script then fails if a run left no logs
model-yield: layout
	$(call MODEL_RUN,tt) || true
	$(call MODEL_RUN,ss_cold) || true
	$(call MODEL_RUN,ff_hot) || true
	$(MISMATCH_RUN) || true
	python3 scripts/model_yield.py --out doc/model_yield.md \
	  --model tt build/model-tt/spec/model/tt --model ss_cold build/model-ss_cold/spec/model/ss_cold \
	  --model ff_hot build/model-ff_hot/spec/model/ff_hot --mismatch build/model-mismatch/spec/model_mismatch \
	  --commands "$(call MODEL_RUN,tt)" "$(call MODEL_RUN,ss_cold)" "$(call MODEL_RUN,ff_hot)" "$(MISMATCH_RUN)"

tport:
	python3 tests/test_tport_run.py
	python3 benches/tport_run.py

tport-flow:
	python3 flow/run_flow.py
