bowref tbuf_func: bowref_tbuf selections, accuracy, settling, supply current, stability
*-------------------------------------------------------------------------------
* tbuf_func.sp  test buffer selections, accuracy, settling, current
*-------------------------------------------------------------------------------
VDD vdd 0 pwl(0 0 10u {vdd})
* core nodes at typical levels, each stepping 10 mV 130 us into its selection
VVBE vbe 0 pwl(0 0.75 170u 0.75 170.001u 0.76)
VTOPA topa 0 pwl(0 3.0 420u 3.0 420.001u 3.01)
VTOPB topb 0 pwl(0 2.7 670u 2.7 670.001u 2.71)
* off, VBE, TOPA, TOPB, off
VC0 c0 0 pwl(0 0 40u 0 40.01u 1 290u 1 290.01u 0)
VC1 c1 0 pwl(0 0 290u 0 290.01u 1 540u 1 540.01u 0)
VC2 c2 0 pwl(0 0 540u 0 540.01u 1 790u 1 790.01u 0)
VCE ce 0 pwl(0 0 40u 0 40.01u 1 790u 1 790.01u 0)
BS0 s0 0 v=v(vdd)*v(c0)
BS1 s1 0 v=v(vdd)*v(c1)
BS2 s2 0 v=v(vdd)*v(c2)
BSB0 sb0 0 v=v(vdd)*(1-v(c0))
BSB1 sb1 0 v=v(vdd)*(1-v(c1))
BSB2 sb2 0 v=v(vdd)*(1-v(c2))
BEN ben 0 v=v(vdd)*v(ce)
VIDD vdd vddt 0
XDUT vddt 0 vbe topa topb tout tout s2 s1 s0 sb2 sb1 sb0 ben g gc bowref_tbuf
* G and GC as the core makes them: a 40/8 mirror unit under its 40/4 cascode at the
* core's current (5 uA at 27 C, PTAT), GC from a 2/8 diode at half that
XMG  mg  g  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCG  g   gc mg  vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
BIG  g   0  i=5u*(temper+273.15)/300.15*v(vdd)/{vdd}
XMGC gc  gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
BIGC gc  0  i=2.5u*(temper+273.15)/300.15*v(vdd)/{vdd}
* tester load
VSNS tout tl 0
RT tl tc 1k
CT tc 0 100p
.control
tran 0.1u 920u 0 0.1u
* errors over the last 10 us of each selection
meas tran ev avg v(tout) from=280u to=290u
meas tran ea avg v(tout) from=530u to=540u
meas tran eb avg v(tout) from=780u to=790u
meas tran iv avg v(vbe) from=280u to=290u
meas tran ia avg v(topa) from=530u to=540u
meas tran ib avg v(topb) from=780u to=790u
let tbuf_err_vbe_mv = abs(ev - iv)*1000
let tbuf_err_topa_mv = abs(ea - ia)*1000
let tbuf_err_topb_mv = abs(eb - ib)*1000
* settling to 1 mV
meas tran fv avg v(tout) from=160u to=170u
meas tran fa avg v(tout) from=410u to=420u
meas tran fb avg v(tout) from=660u to=670u
let ev1 = abs(v(tout) - fv) gt 1e-3
let ev2 = abs(v(tout) - fa) gt 1e-3
let ev3 = abs(v(tout) - fb) gt 1e-3
let w1 = ev1 * (time ge 40u) * (time le 170u)
let w2 = ev2 * (time ge 290u) * (time le 420u)
let w3 = ev3 * (time ge 540u) * (time le 670u)
let s1 = vecmax(w1*time) - 40u
let s2 = vecmax(w2*time) - 290u
let s3 = vecmax(w3*time) - 540u
let sm = s1
if s2 gt sm
  let sm = s2
end
if s3 gt sm
  let sm = s3
end
let tbuf_settle_us = sm*1e6
* supply and pull-down current
let iin = -i(vsns)
let itot = -i(vidd) + iin*(iin gt 0)
let tbuf_ipeak_ua = vecmax(itot)*1e6
let pdw = iin * (time ge 790u)
let tbuf_pd_ua = vecmax(pdw)*1e6
* off current
meas tran ioff1 avg i(vidd) from=30u to=40u
meas tran ioff2 avg i(vidd) from=910u to=920u
let io = abs(ioff1)
if abs(ioff2) gt io
  let io = abs(ioff2)
end
let tbuf_ioff_ua = io*1e6
meas tran ion_v avg i(vidd) from=160u to=170u
meas tran ion_a avg i(vidd) from=410u to=420u
meas tran ion_b avg i(vidd) from=660u to=670u
* step overshoot
meas tran mv max v(tout) from=170u to=280u
meas tran ma max v(tout) from=420u to=530u
meas tran mb max v(tout) from=670u to=780u
let o1 = (mv - ev)/0.01*100
let o2 = (ma - ea)/0.01*100
let o3 = (mb - eb)/0.01*100
let om = o1
if o2 gt om
  let om = o2
end
if o3 gt om
  let om = o3
end
let tbuf_ovs_pct = om
meas tran toff find v(tout) at=920u
echo "tbuf_err_vbe_mv = $&tbuf_err_vbe_mv"
echo "tbuf_err_topa_mv = $&tbuf_err_topa_mv"
echo "tbuf_err_topb_mv = $&tbuf_err_topb_mv"
echo "tbuf_settle_us = $&tbuf_settle_us"
echo "tbuf_ipeak_ua = $&tbuf_ipeak_ua"
echo "tbuf_ioff_ua = $&tbuf_ioff_ua"
echo "tbuf_ovs_pct = $&tbuf_ovs_pct"
echo "tbuf_pd_ua = $&tbuf_pd_ua"
let s1u = s1*1e6
let s2u = s2*1e6
let s3u = s3*1e6
echo "settle_vbe_us = $&s1u"
echo "settle_topa_us = $&s2u"
echo "settle_topb_us = $&s3u"
.endc
.end
