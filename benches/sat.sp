bowref sat: saturation margin of the core's mirrors and cascodes, from node voltages
*-------------------------------------------------------------------------------
* sat.sp  saturation margin of the core's mirrors
*-------------------------------------------------------------------------------
* Replicas biased by the live nodes sweep VSD after settling. The knee is where the
* current falls 5 % below its value at the operating VSD.
.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
VDD vdd 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
XDUT vdd 0 vddl vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 vref tout rstn bowref_analog

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p

*---- replicas, main and cascode -----------------------------------------------
VSW sw 0 pwl(0 0 200u 0 400u 3)
EGM gm 0 xdut.g 0 1
EDM dm 0 vol='v(vdd) - v(sw)'
VIM dm dmi 0
XRM dmi gm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
EGC gcr 0 xdut.gc 0 1
ESC scr 0 xdut.xref.xcore.ma4_1 0 1
EDC dc 0 vol='v(scr) - v(sw)'
VIC dc dci 0
XRC dci gcr scr vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
.control
save v(vdd) v(sw) i(VIM) i(VIC) v(xdut.xref.xcore.ma4_1) v(xdut.xref.xcore.mb4_1) v(xdut.xref.topa) v(xdut.xref.xb) v(xdut.g) v(xdut.gc)
tran 0.2u 400u uic
* operating VSD of the A4 and B4 branches
let sdm_a4 = v(vdd)-v(xdut.xref.xcore.ma4_1)
let sdm_b4 = v(vdd)-v(xdut.xref.xcore.mb4_1)
let sdc_a4 = v(xdut.xref.xcore.ma4_1)-v(xdut.xref.topa)
let sdc_b4 = v(xdut.xref.xcore.mb4_1)-v(xdut.xref.xb)
meas tran vsdm_a4 find sdm_a4 at=199u
meas tran vsdm_b4 find sdm_b4 at=199u
meas tran vsdc_a4 find sdc_a4 at=199u
meas tran vsdc_b4 find sdc_b4 at=199u
let im = -i(VIM)
let ic = -i(VIC)
* knees
meas tran imop find im when v(sw)=$&vsdm_a4
meas tran icop find ic when v(sw)=$&vsdc_b4
let im95 = 0.95*imop
let ic95 = 0.95*icop
meas tran kneem find v(sw) when im=$&im95 rise=1
meas tran kneec find v(sw) when ic=$&ic95 rise=1
let m1 = vsdm_a4 - kneem
let m2 = vsdm_b4 - kneem
let m3 = vsdc_a4 - kneec
let m4 = vsdc_b4 - kneec
let worst = m1
if m2 < worst
  let worst = m2
end
if m3 < worst
  let worst = m3
end
if m4 < worst
  let worst = m4
end
let sat_margin_mv = worst*1000
let a = vsdm_a4*1000
let b = vsdc_b4*1000
let c = kneem*1000
let d = kneec*1000
echo "sat_vsd_main_mv = $&a"
echo "sat_vsd_casc_b4_mv = $&b"
echo "sat_knee_main_mv = $&c"
echo "sat_knee_casc_mv = $&d"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
