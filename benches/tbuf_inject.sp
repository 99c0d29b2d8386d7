bowref tbuf_inject: charge that bowref_tbuf's selection events move into the core nodes
*-------------------------------------------------------------------------------
* tbuf_inject.sp  charge the test mux moves into the core
*-------------------------------------------------------------------------------
* Charge is the peak within 100 us of an event, so a kick that returns counts.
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
* every change of selection both ways, with a BEN edge on each change to or from
* off: off, VBE, TOPA, TOPB, VBE, off, TOPA, off, TOPB, TOPA, VBE, TOPB, off. The
* first event waits 100 us for the followers' hold nodes to charge after power-up.
VC0 c0 0 pwl(0 0 100u 0 100.01u 1 250u 1 250.01u 0 550u 0 550.01u 1 700u 1 700.01u 0 1450u 0 1450.01u 1 1600u 1 1600.01u 0)
VC1 c1 0 pwl(0 0 250u 0 250.01u 1 400u 1 400.01u 0 850u 0 850.01u 1 1000u 1 1000.01u 0 1300u 0 1300.01u 1 1450u 1 1450.01u 0)
VC2 c2 0 pwl(0 0 400u 0 400.01u 1 550u 1 550.01u 0 1150u 0 1150.01u 1 1300u 1 1300.01u 0 1600u 0 1600.01u 1 1750u 1 1750.01u 0)
VCE ce 0 pwl(0 0 100u 0 100.01u 1 700u 1 700.01u 0 850u 0 850.01u 1 1000u 1 1000.01u 0 1150u 0 1150.01u 1 1750u 1 1750.01u 0)
BS0 s0 0 v=v(vdd)*v(c0)
BS1 s1 0 v=v(vdd)*v(c1)
BS2 s2 0 v=v(vdd)*v(c2)
BSB0 sb0 0 v=v(vdd)*(1-v(c0))
BSB1 sb1 0 v=v(vdd)*(1-v(c1))
BSB2 sb2 0 v=v(vdd)*(1-v(c2))
BEN ben 0 v=v(vdd)*v(ce)
XDUT vdd 0 vbe topa topb tout tout s2 s1 s0 sb2 sb1 sb0 ben g gc bowref_tbuf
* G and GC as the core makes them: a 40/8 mirror unit under its 40/4 cascode at the
* core's current (5 uA at 27 C, PTAT), GC from a 2/8 diode at half that
XMG  mg  g  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCG  g   gc mg  vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
BIG  g   0  i=5u*(temper+273.15)/300.15*v(vdd)/{vdd}
XMGC gc  gc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
BIGC gc  0  i=2.5u*(temper+273.15)/300.15*v(vdd)/{vdd}
* tester load
RT tout tc 1k
CT tc 0 100p
.control
tran 0.02u 1900u 0 0.05u
let qv = integ(i(vvbe))
let qa = integ(i(vtopa))
let qb = integ(i(vtopb))
let qvm = 0
let qam = 0
let qbm = 0
foreach te 100e-6 250e-6 400e-6 550e-6 700e-6 850e-6 1000e-6 1150e-6 1300e-6 1450e-6 1600e-6 1750e-6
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
