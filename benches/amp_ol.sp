bowref_amp open loop: gain, crossover, offset, common-mode range, supply current, noise
*-------------------------------------------------------------------------------
* amp_ol.sp  bowref_amp alone, open loop
*-------------------------------------------------------------------------------
* A servo on INP with a 1e9 s time constant holds G where the core would. The servo
* must not act on INN, which also gates the headroom clamps, or the bench latches.
.param vcmp = 2.6

*---- supplies, IBN from the core's side ---------------------------------------
vdda  vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vaux  vaux 0 dc {vdd} pwl(0 0 10u {vdd})
iibn  vaux ibn dc 5u pwl(0 0 10u 5u)

*---- G's operating point: one 40/8 mirror unit at 5 uA ------------------------
xpr   gref gref vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
iref  gref 0 dc 5u pwl(0 0 10u 5u)

*---- inputs: INN = vcm, INP = vcm - lowpass(G - gref) + ac --------------------
vcm   vcm  0 dc {vcmp}
vinn  inn  vcm dc 0
einp  sv   vcm fr f 1
vinp  inp  sv dc 0 ac 1
rsv   g    f   1e9
csv   f    0   1
rsr   gref fr  1e9
csr   fr   0   1
ven   en_b 0 dc 0
cg    g    vdda 20p $ mirror gates

xamp  vdda 0 inp inn g ibn en_b bowref_amp

.control
* supply current
tran 0.1u 40u
meas tran iavg avg i(vdda) from=30u to=40u
let amp_idd_ua = -iavg*1e6
echo "amp_idd_ua = $&amp_idd_ua"


* offset, gain, crossover, noise
op
let amp_offset_mv = (v(inn)-v(inp))*1e3
let vsg_g = v(vaux)-v(g)
echo "amp_offset_mv = $&amp_offset_mv"
echo "amp_vsg_g_v = $&vsg_g"
ac dec 20 0.01 100meg
meas ac gdb find vdb(g) at=0.01
meas ac ugf when vdb(g)=0
meas ac pugf find vp(g) when vdb(g)=0
let amp_gain_db = gdb
let amp_ugf_hz = ugf
let amp_phase_ugf_deg = pugf*180/pi
echo "amp_gain_db = $&amp_gain_db"
echo "amp_ugf_hz = $&amp_ugf_hz"
echo "amp_phase_ugf_deg = $&amp_phase_ugf_deg"
noise v(g) vinp dec 20 10 10k
setplot noise2
let amp_noise_uv = inoise_total*1e6
echo "amp_noise_uv = $&amp_noise_uv"

*---- common-mode range: gain at 1.4 V and 3.5 V -------------------------------
alter vcm dc=1.4
op
ac dec 20 0.01 100
meas ac glo find vdb(g) at=0.01
set glo_s = $&glo
alter vcm dc=3.5
op
ac dec 20 0.01 100
meas ac ghi find vdb(g) at=0.01
set ghi_s = $&ghi
echo "amp_gain_cm14_db = $glo_s"
echo "amp_gain_cm35_db = $ghi_s"
let amp_cm_ok = ($glo_s gt 40) & ($ghi_s gt 40)
echo "amp_cm_ok = $&amp_cm_ok"
.endc
.end
