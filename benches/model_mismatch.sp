bowref model_mismatch: the model's block figures at 27 C, for their mismatch sigmas
*-------------------------------------------------------------------------------
* model_mismatch.sp  block figures of one mismatch sample
*-------------------------------------------------------------------------------
* The core, ladder and amplifier of model_core, model_ladder and model_amp, each
* alone, at 27 C and code 16. Run over fixed-seed samples (make model-yield), the
* spread of each figure is a sigma of the model's Monte Carlo.

*---- core -------------------------------------------------------------------------
VDD   vdd  0 dc {vdd}
IREF  gref 0 dc 5u
.include $ROOT/benches/core_stages.inc

*---- ladder at code 16 -------------------------------------------------------------
IL    0    lxb  dc 5u
VTB   ltopb 0   dc 2.5
IR2   0    lvref dc 15u
VQ    lqce 0    dc 0.7
XTRIM lxb ltopb ltap lvref lqce vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 bowref_trim

*---- amplifier ------------------------------------------------------------------------
.include $ROOT/benches/amp_servo.inc

.control
option temp = 27
op
let dv_mv = (v(topa) - v(topb)) * 1e3
let k_out = i(VMO) / i(VMB)
let ib4_ua = i(VMB) * 1e6
let qce_mv = v(qce) * 1e3
let r2_rtap = (v(lvref) - v(lqce)) / (v(ltap) - v(ltopb)) / 3
let vos_uv = (v(inp) - v(inn)) * 1e6
echo "mm_dv_mv = $&dv_mv"
echo "mm_k_out = $&k_out"
echo "mm_ib4_ua = $&ib4_ua"
echo "mm_qce_mv = $&qce_mv"
echo "mm_r2_rtap = $&r2_rtap"
echo "mm_vos_uv = $&vos_uv"
.endc
.end
