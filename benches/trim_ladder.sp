* trim_ladder: bowref_trim ladder law and tap-tree resistance over all 32 codes
*-------------------------------------------------------------------------------
* trim_ladder.sp  ladder law and tap-tree resistance
*-------------------------------------------------------------------------------
.param tst=5u t0=12u itst=2u

*---- supplies and test currents -----------------------------------------------
vdd  vdd  0 pwl(0 0 10u {vdd})
vtb  topb 0 pwl(0 0 10u 2.5)
vtb2 topb2 0 pwl(0 0 10u 1.1)
ib   0 xb  pwl(0 0 10u 5u)
ib2  0 xb2 pwl(0 0 10u 5u)
it   0 t2  pwl(0 0 10u {itst})

*---- code counter, a code every 5 us ------------------------------------------
vt0 t0 0 pulse(0 {vdd} {t0+tst*1}  10n 10n {tst*1-10n}  {tst*2})
vt1 t1 0 pulse(0 {vdd} {t0+tst*2}  10n 10n {tst*2-10n}  {tst*4})
vt2 t2g 0 pulse(0 {vdd} {t0+tst*4}  10n 10n {tst*4-10n}  {tst*8})
vt3 t3 0 pulse(0 {vdd} {t0+tst*8}  10n 10n {tst*8-10n}  {tst*16})
vt4 t4 0 pulse(0 {vdd} {t0+tst*16} 10n 10n {tst*16-10n} {tst*32})
vb0 tb0 0 pulse({vdd} 0 {t0+tst*1}  10n 10n {tst*1-10n}  {tst*2})
vb1 tb1 0 pulse({vdd} 0 {t0+tst*2}  10n 10n {tst*2-10n}  {tst*4})
vb2 tb2 0 pulse({vdd} 0 {t0+tst*4}  10n 10n {tst*4-10n}  {tst*8})
vb3 tb3 0 pulse({vdd} 0 {t0+tst*8}  10n 10n {tst*8-10n}  {tst*16})
vb4 tb4 0 pulse({vdd} 0 {t0+tst*16} 10n 10n {tst*16-10n} {tst*32})

*---- ladder law, TOPB 2.5 V ---------------------------------------------------
xdut  xb  topb  t1o vref  qce  t4 t3 t2g t1 t0 tb4 tb3 tb2 tb1 tb0 vdd 0 bowref_trim
* tree resistance at TOPB 1.1 V, the least PMOS overdrive
xdut2 xb2 topb2 t2  vref2 qce2 t4 t3 t2g t1 t0 tb4 tb3 tb2 tb1 tb0 vdd 0 bowref_trim

* R2 and R3 loads
vqce  qce  0 0.65
vqce2 qce2 0 0.65
iref  0 vref  pwl(0 0 10u 15u)
iref2 0 vref2 pwl(0 0 10u 15u)

.control
set noaskquit
tran 20n 172u
let rt = vector(32)
let rtr = vector(32)
let n = 0
while n < 32
  let ts = 12u + (n + 0.8) * 5u
  meas tran vta find v(t1o) at=$&ts
  meas tran vtb find v(topb) at=$&ts
  meas tran vtt find v(t2) at=$&ts
  if n = 0
    meas tran vtp find v(xb2) at=$&ts
  else
    meas tran vtp find v(xdut2.tap$&n) at=$&ts
  end
  let rt[n] = (vta - vtb) / 5u
  let rtr[n] = (vtt - vtp) / 2u
  let n = n + 1
end
* 1/Rtap steps, law error, tree resistance
let law = 65.2k / (1 + 0.0068 * (vector(32) - 16))
let lerr = abs(rt / law - 1) * 100
let rerr = abs((rt / rt[16]) / (law / 65.2k) - 1) * 100
let g = 1 / rt
let dg = (g[1,31] - g[0,30]) * rt[16] * 100
let rtap16_kohm = rt[16] / 1k
let rtap_min_step_pct = vecmin(dg)
let rtap_max_step_pct = vecmax(dg)
let rtap_law_err_pct = vecmax(lerr)
let rtap_ratio_err_pct = vecmax(rerr)
let tree_ron_max_kohm = vecmax(rtr) / 1k
let tree_ron_min_kohm = vecmin(rtr) / 1k
let vref_v = v(vref)[length(v(vref)) - 1]
echo "rtap16_kohm = $&rtap16_kohm"
echo "rtap_min_step_pct = $&rtap_min_step_pct"
echo "rtap_max_step_pct = $&rtap_max_step_pct"
echo "rtap_law_err_pct = $&rtap_law_err_pct"
echo "rtap_ratio_err_pct = $&rtap_ratio_err_pct"
echo "tree_ron_max_kohm = $&tree_ron_max_kohm"
echo "tree_ron_min_kohm = $&tree_ron_min_kohm"
echo "r2r3_vref_v = $&vref_v"
print rt rtr
.endc
.end
