bowref tbuf_inject: charge that bowref_tbuf's selection events move into the core nodes
*-------------------------------------------------------------------------------
* tbuf_inject.sp  charge the test mux moves into the core
*-------------------------------------------------------------------------------
* VBE is selected a second time from TOPB, with TOUT high, the hardest event for the
* VBE pair. Charge is the peak within 100 us of an event, so a kick that returns counts.
VDD vdd 0 pwl(0 0 10u {vdd})
* core nodes, 2 kOhm and 1 pF
VVBE vbes 0 0.75
RVBE vbes vbe 2k
CVBE vbe 0 1p
VTOPA topas 0 3.0
RTOPA topas topa 2k
CTOPA topa 0 1p
VTOPB topbs 0 2.7
RTOPB topbs topb 2k
CTOPB topb 0 1p
* off, VBE, TOPA, TOPB, VBE, off
VC0 c0 0 pwl(0 0 40u 0 40.01u 1 190u 1 190.01u 0 490u 0 490.01u 1 640u 1 640.01u 0)
VC1 c1 0 pwl(0 0 190u 0 190.01u 1 340u 1 340.01u 0)
VC2 c2 0 pwl(0 0 340u 0 340.01u 1 490u 1 490.01u 0)
VCE ce 0 pwl(0 0 40u 0 40.01u 1 640u 1 640.01u 0)
BS0 s0 0 v=v(vdd)*v(c0)
BS1 s1 0 v=v(vdd)*v(c1)
BS2 s2 0 v=v(vdd)*v(c2)
BSB0 sb0 0 v=v(vdd)*(1-v(c0))
BSB1 sb1 0 v=v(vdd)*(1-v(c1))
BSB2 sb2 0 v=v(vdd)*(1-v(c2))
BEN ben 0 v=v(vdd)*v(ce)
XDUT vdd 0 vbe topa topb tout tout s2 s1 s0 sb2 sb1 sb0 ben bowref_tbuf
* tester load
RT tout tc 1k
CT tc 0 100p
.control
tran 0.02u 750u 0 0.05u
let qv = integ(i(vvbe))
let qa = integ(i(vtopa))
let qb = integ(i(vtopb))
let qvm = 0
let qam = 0
let qbm = 0
foreach te 40e-6 190e-6 340e-6 490e-6 640e-6
  let w = (time ge $te) * (time le $te + 100e-6)
  meas tran qv0 find qv at=$te
  meas tran qa0 find qa at=$te
  meas tran qb0 find qb at=$te
  let x = vecmax(abs(qv - qv0)*w)
  if x gt qvm
    let qvm = x
  end
  let x = vecmax(abs(qa - qa0)*w)
  if x gt qam
    let qam = x
  end
  let x = vecmax(abs(qb - qb0)*w)
  if x gt qbm
    let qbm = x
  end
  let xv = vecmax(abs(qv - qv0)*w)*1e15
  let xa = vecmax(abs(qa - qa0)*w)*1e15
  let xb = vecmax(abs(qb - qb0)*w)*1e15
  echo "event at $te s: vbe $&xv fC, topa $&xa fC, topb $&xb fC"
end
let tbuf_q_vbe_fc = qvm*1e15
let tbuf_q_topa_fc = qam*1e15
let tbuf_q_topb_fc = qbm*1e15
echo "tbuf_q_vbe_fc = $&tbuf_q_vbe_fc"
echo "tbuf_q_topa_fc = $&tbuf_q_topa_fc"
echo "tbuf_q_topb_fc = $&tbuf_q_topb_fc"
.endc
.end
