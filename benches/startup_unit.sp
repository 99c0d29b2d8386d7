bowref_startup unit bench: the real core, amplifier and trim ladder (code 16) with the start-up block
*-------------------------------------------------------------------------------
* startup_unit.sp  start-up block with core, amplifier, ladder
*-------------------------------------------------------------------------------
VDD vdd 0 pwl(0 0 10u {vdd})
VSU vdd vdd_su 0 $ start-up supply probe
* EN_B high 150-152 us
VEN en_b 0 pwl(0 0 150u 0 150.01u {vdd} 152u {vdd} 152.01u 0)

* trim code 16
XCORE vdd 0 g gc topa topb xb vbe vref qce ibn isu_c en_b bowref_core
XAMP vdd 0 t topa g ibn en_b bowref_amp
XTRIM xb topb t vref qce vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 bowref_trim
VISU isu_c isu 0 $ ISU probe
XSU vdd_su 0 g gc isu en_b run bowref_startup
CL vref 0 100p
.control
save v(vref) v(run) v(g) v(gc) v(isu) v(xsu.pe) v(xsu.y) i(VSU) i(VISU) v(vdd) v(en_b)
tran 0.1u 300u uic
meas tran vf avg v(vref) from=140u to=150u
meas tran vf2 avg v(vref) from=290u to=300u
meas tran isu_f avg i(VISU) from=140u to=150u
meas tran isb avg i(VSU) from=140u to=150u
meas tran vpk max v(vref) from=0 to=150u
meas tran vpk2 max v(vref) from=152u to=300u
meas tran vrun find v(run) at=149u
meas tran vddf find v(vdd) at=149u
meas tran vrun2 find v(run) at=300u
* ISU when the pulls release
meas tran trel when v(xsu.pe)=2 fall=1
meas tran isu_rel find i(VISU) at=trel
* settling before the pulse and after the restart
let dev = abs(v(vref) - vf)/vf
meas tran tset when dev=0.01 cross=last from=0 to=150u
let dev2 = abs(v(vref) - vf2)/vf2
meas tran tset2 when dev2=0.01 cross=last from=152u to=300u
let su_settle_us = tset*1e6
let su_ua = isb*1e6
let su_run = vrun/vddf
let su_run_end = vrun2/vddf
let su_release_frac = isu_rel/isu_f
let su_restart_us = (tset2-152e-6)*1e6
let su_isu_ua = isu_f*1e6
let su_release_us = trel*1e6
echo "su_settle_us = $&su_settle_us"
echo "su_ua = $&su_ua"
echo "su_vref_peak_v = $&vpk"
echo "su_vref_final_v = $&vf"
echo "su_run = $&su_run"
echo "su_isu_ua = $&su_isu_ua"
echo "su_release_us = $&su_release_us"
echo "su_release_frac = $&su_release_frac"
echo "su_restart_us = $&su_restart_us"
echo "su_vref_peak2_v = $&vpk2"
echo "su_run_end = $&su_run_end"
.endc
.end
