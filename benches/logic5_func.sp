* logic5_func: function, power-up order and static current of bowref_logic5
*-------------------------------------------------------------------------------
* logic5_func.sp  bowref_logic5 function, power-up order, current
*-------------------------------------------------------------------------------
* Each copy has its own supplies, so its current is read alone.

*---- supplies -----------------------------------------------------------------
vdda  vdda  0 pwl(0 0 10u {vdd})
vddla vddla 0 pwl(0 0 10u {vddl})
vddb  vddb  0 pwl(0 0 10u {vdd})
vddlb vddlb 0 pwl(0 0 30u 0 50u {vddl} 90u {vddl} 100u 0 110u 0 112u {vddl})
vddc  vddc  0 pwl(0 0 10u {vdd})
vddlc vddlc 0 pwl(0 0 10u {vddl})
vddd  vddd  0 pwl(0 0 20u 0 30u {vdd})
vddld vddld 0 pwl(0 0 1u {vddl})
* logic high
vhi   hi    0 pwl(0 0 10u {vdd})
vhid  hid   0 pwl(0 0 20u 0 30u {vdd})

*---- A: normal power-up -------------------------------------------------------
* TRIM 22, 9 from 35 us; override 45-75 us, C 13, 18 from 65 us
* SEL 01 at 55 us, 10 at 65 us, 11 at 75 us; EN low 85-95 us; RUN low from 125 us
vena  ena  0 pwl(0 0 10u {vdd} 85u {vdd} 85.01u 0 95u 0 95.01u {vdd})
vruna runa 0 pwl(0 0 10u {vdd} 125u {vdd} 125.01u 0)
vtra  tra  0 pwl(0 0 10u {vdd} 35u {vdd} 35.01u 0)
vtrb  trb  0 pwl(0 0 35u 0 35.01u {vdd})
vc7a  c7a  0 pwl(0 0 45u 0 45.01u {vdd} 75u {vdd} 75.01u 0)
vc6a  c6a  0 pwl(0 0 65u 0 65.01u {vdd})
vc5a  c5a  0 pwl(0 0 55u 0 55.01u {vdd} 65u {vdd} 65.01u 0 75u 0 75.01u {vdd})
vcha  cha  0 pwl(0 0 65u 0 65.01u {vdd})
vcma  cma  0 pwl(0 0 45u 0 45.01u {vdd} 65u {vdd} 65.01u 0)
xa vdda 0 vddla ena runa tra trb tra tra trb c7a c6a c5a cha cma cma cha cma
+ t4a t3a t2a t1a t0a tb4a tb3a tb2a tb1a tb0a s2a s1a s0a sb2a sb1a sb0a bena enba rstna bowref_logic5

*---- B: VDDL late and away 90-110 us, TRIM 1 ----------------------------------
xb vddb 0 vddlb hi hi 0 0 0 0 hi 0 0 0 0 0 0 0 0
+ t4b t3b t2b t1b t0b tb4b tb3b tb2b tb1b tb0b s2b s1b s0b sb2b sb1b sb0b benb enbb rstnb bowref_logic5

*---- C: TRIM 24, C7..C5 high and C 7 from power-up ----------------------------
* EN falls 0.5 us after READYD's rise in the second run only
.param ten = 1 tbrk = 1
venc  enc   0 pwl(0 0 10u {vdd} {ten} {vdd} {ten + 10n} 0)
xc vddc 0 vddlc enc hi hi hi 0 0 0 hi hi hi 0 0 hi hi hi
+ t4c t3c t2c t1c t0c tb4c tb3c tb2c tb1c tb0c s2c s1c s0c sb2c sb1c sb0c benc enbc rstnc bowref_logic5

*---- E: static VDDLG threshold, a .dc after the transient ---------------------
vdde  vdde  0 dc {vdd} pwl(0 0 10u {vdd})
vddle vddle 0 dc 0 pwl(0 0 10u {vddl})
vhie  hie   0 dc {vdd} pwl(0 0 10u {vdd})
xe vdde 0 vddle hie hie 0 0 0 0 0 0 0 0 0 0 0 0 0
+ t4e t3e t2e t1e t0e tb4e tb3e tb2e tb1e tb0e s2e s1e s0e sb2e sb1e sb0e bene enbe rstne bowref_logic5

*---- breakpoints every 40 ps over READYD's edges in the second run -------------
vbrk0 brk0 0 pulse(0 1m {tbrk} 40p 40p 40p 160p 188)
vbrk1 brk1 0 pulse(0 1m {ten} 40p 40p 40p 160p 75)
rbrk0 brk0 0 1meg
rbrk1 brk1 0 1meg

*---- D: VDD late, TRIM 0 ------------------------------------------------------
xd vddd 0 vddld hid hid 0 0 0 0 0 0 0 0 0 0 0 0 0
+ t4d t3d t2d t1d t0d tb4d tb3d tb2d tb1d tb0d s2d s1d s0d sb2d sb1d sb0d bend enbd rstnd bowref_logic5

.control
set noaskquit
tran 10n 145u
* delays, trip levels, currents
meas tran try_a  when v(xa.ready)=2.5 rise=1
meas tran trd_a  when v(xa.readyd)=2.5 rise=1
meas tran tlg_b  when v(xb.vddlg)=2.5 rise=1
meas tran trd_b  when v(xb.readyd)=2.5 rise=1
meas tran trd_c  when v(xc.readyd)=2.5 rise=1
meas tran tlg_b2 when v(xb.vddlg)=2.5 rise=2
meas tran vlr_b  find v(vddlb) when v(xb.vddlg)=2.5 rise=1
meas tran vlf_b  find v(vddlb) when v(xb.vddlg)=2.5 fall=1
meas tran ia1 avg i(vdda)  from=25u to=30u
meas tran ia2 avg i(vddla) from=25u to=30u
meas tran ia3 avg i(vdda)  from=130u to=140u
meas tran ia4 avg i(vddla) from=130u to=140u
meas tran ib1 avg i(vddb)  from=20u to=28u
meas tran ib2 avg i(vddlb) from=20u to=28u
meas tran ic1 avg i(vddc)  from=50u to=60u
meas tran ic2 avg i(vddlc) from=50u to=60u
meas tran id1 avg i(vddd)  from=10u to=18u
meas tran id2 avg i(vddld) from=10u to=18u
meas tran id3 avg i(vddd)  from=60u to=70u
meas tran id4 avg i(vddld) from=60u to=70u
let ready_delay_us = (trd_a - try_a) / 1u
let vddl_late_delay_us = (trd_b - tlg_b) / 1u
let vddlg_rise_v = vlr_b
set trdcs = "$&trd_c"
let tsb1 = tlg_b + 1u
let tsb2 = tlg_b2 + 1u
set tsb1s = "$&tsb1"
set tsb2s = "$&tsb2"
let hv = vecmax(v(vdde)) / 2
set hvs = "$&hv"
let vddlg_fall_v = vlf_b
let iw = abs(vector(5))
let iw[0] = abs(ia1 + ia2)
let iw[1] = abs(ia3 + ia4)
let iw[2] = abs(ib1 + ib2)
let iw[3] = abs(ic1 + ic2)
let iw[4] = abs(id3 + id4)
let idd_vdd_absent_ua = abs(id1 + id2) / 1u
let logic5_idd_ua = vecmax(iw) / 1u

echo "ready_delay_us = $&ready_delay_us"
echo "vddl_late_delay_us = $&vddl_late_delay_us"
echo "vddlg_rise_v = $&vddlg_rise_v"
echo "vddlg_fall_v = $&vddlg_fall_v"
echo "logic5_idd_ua = $&logic5_idd_ua"
echo "idd_vdd_absent_ua = $&idd_vdd_absent_ua"
print iw

* sampled checks, 10 ns grid
linearize
let dt = time[1] - time[0]
let sv = v(vdda)
let sl = v(vddla)
let svp = sv + 1m
let slp = sl + 1m
* bus codes
let ta = (v(t4a) gt sv/2)*16 + (v(t3a) gt sv/2)*8 + (v(t2a) gt sv/2)*4 + (v(t1a) gt sv/2)*2 + (v(t0a) gt sv/2)
let tba = (v(tb4a) gt sv/2)*16 + (v(tb3a) gt sv/2)*8 + (v(tb2a) gt sv/2)*4 + (v(tb1a) gt sv/2)*2 + (v(tb0a) gt sv/2)
let sa = (v(s2a) gt sv/2)*4 + (v(s1a) gt sv/2)*2 + (v(s0a) gt sv/2)
let sba = (v(sb2a) gt sv/2)*4 + (v(sb1a) gt sv/2)*2 + (v(sb0a) gt sv/2)
let ma = (v(bena) gt sv/2)*4 + (v(enba) gt sv/2)*2 + (v(rstna) gt sl/2)
* invalid levels, 20 % to 80 % of supply
let mida = (abs(v(t4a)/svp-0.5) lt 0.3) + (abs(v(t0a)/svp-0.5) lt 0.3) + (abs(v(tb4a)/svp-0.5) lt 0.3) + (abs(v(tb0a)/svp-0.5) lt 0.3) + (abs(v(s2a)/svp-0.5) lt 0.3) + (abs(v(s0a)/svp-0.5) lt 0.3) + (abs(v(bena)/svp-0.5) lt 0.3) + (abs(v(rstna)/slp-0.5) lt 0.3)
* A: time, T, S2..S0, BEN EN_B RSTN_L
compose ka_t values 30u 40u 50u 60u 70u 80u 86u 96u 122u 126u 138u
compose ka_c values 22  9   13  13  18  9   9   9   9    9    9
compose ka_s values 0   0   0   1   2   4   0   0   4    0    0
compose ka_m values 1   1   1   5   5   5   2   0   5    0    0
let err = 0
let k = 0
while k lt length(ka_t)
  let i = floor(ka_t[k] / dt + 0.5)
  let err = err + (abs(ta[i] - ka_c[k])  gt  0.5) + (abs(tba[i] - 31 + ka_c[k])  gt  0.5)
  let err = err + (abs(sa[i] - ka_s[k])  gt  0.5) + (abs(sba[i] - 7 + ka_s[k])  gt  0.5)
  let err = err + (abs(ma[i] - ka_m[k])  gt  0.5) + (mida[i]  gt  0.5)
  let k = k + 1
end
let err_a = err
* B: READYD and RSTN_L still low 1 us after each VDDLG rise
let svb = v(vddb)
let lnom = vecmax(v(vddla))
let tb = (v(t4b) gt svb/2)*16 + (v(t3b) gt svb/2)*8 + (v(t2b) gt svb/2)*4 + (v(t1b) gt svb/2)*2 + (v(t0b) gt svb/2)
let rb = (v(xb.readyd) gt svb/2)*2 + (v(rstnb) gt lnom/2)
compose kb_t values 20u $tsb1s 75u 101u $tsb2s 140u
compose kb_r values 0   0   3   0   0    3
let k = 0
while k lt length(kb_t)
  let i = floor(kb_t[k] / dt + 0.5)
  let err = err + (abs(rb[i] - kb_r[k])  gt  0.5) + (abs(tb[i] - 1)  gt  0.5)
  let rbi = rb[i]
  let tbi = tb[i]
  echo "b_sample $&k readyd_rstn $&rbi t $&tbi"
  let k = k + 1
end
let err_b = err - err_a
* C: no override or select before READYD
let svc = v(vddc)
let rdc = v(xc.readyd)  gt  svc/2
let onc = (v(s2c) gt svc/2) + (v(benc) gt svc/2) + (v(t0c) gt svc/2) + (v(tb4c) gt svc/2) + (v(tb3c) gt svc/2)
* the edge itself is judged in the second run
let winc = (svc  gt  2) * (time  lt  40u) * (abs(time - $trdcs)  gt  50n)
let viol = (onc  gt  0.5) * (rdc  lt  0.5) * winc
let err = err + mean(viol) * length(viol)
let tc = (v(t4c) gt svc/2)*16 + (v(t3c) gt svc/2)*8 + (v(t2c) gt svc/2)*4 + (v(t1c) gt svc/2)*2 + (v(t0c) gt svc/2)
* C: T = TRIM at 11 us, T = C with S2 and BEN at 40 us
let i = floor(11u / dt + 0.5)
let pre_c = rdc[i]
let err = err + (abs(tc[i] - 24)  gt  0.5) * (rdc[i]  lt  0.5)
let i = floor(40u / dt + 0.5)
let err = err + (abs(tc[i] - 7)  gt  0.5) + (v(s2c)[i]  lt  svc[i]/2) + (v(benc)[i]  lt  svc[i]/2) + (v(rstnc)[i]  lt  lnom/2)
let err_c = err - err_a - err_b
* D: RSTN_L low without VDD, high once VDD is up
let i = floor(10u / dt + 0.5)
let err = err + (v(rstnd)[i]  gt  0.2 * lnom)
let i = floor(60u / dt + 0.5)
let err = err + (v(rstnd)[i]  lt  0.8 * lnom)
let err_main = err
set err_mains = "$&err"
set err_as = "$&err_a"
set err_bs = "$&err_b"
set err_cs = "$&err_c"
set pre_cs = "$&pre_c"

* C again, to 1 us past READYD's rise, with EN low 0.5 us after it. The simulator
* can step over a regenerative edge in one step of 1 to 3 ns, and crossings read
* inside that step are an interpolation; breakpoints every 40 ps over READYD's rise
* (30 ns) and fall (12 ns) make it resolve both. Every gate after READYD must cross
* VDD/2 only once READYD is above 80 % of VDD (rise) or below 20 % (fall).
let vv = vecmax(v(vddc))
let h5 = vv / 2
let h2 = vv * 0.2
let h8 = vv * 0.8
set h5s = "$&h5"
set h2s = "$&h2"
set h8s = "$&h8"
let trdc = $trdcs
let ten = trdc + 0.5u
let tstop2 = trdc + 1u
set tens = "$&ten"
set tstop2s = "$&tstop2"
* READYD's rise in the second run lands up to about 10 ns from the first run's
let tbrk = trdc - 15n
alterparam ten = $&ten
alterparam tbrk = $&tbrk
reset
tran 10n $tstop2s
let q = vector(20) * 0 - 1
let r1 = -1
let r2 = -1
let f8 = -1
let f2 = 1
meas tran r1 when v(xc.readyd)=$h2s rise=1
meas tran r2 when v(xc.readyd)=$h8s rise=1
meas tran f8 when v(xc.readyd)=$h8s fall=1 td=$tens
meas tran f2 when v(xc.readyd)=$h2s fall=1 td=$tens
* rise
meas tran q0 trig v(xc.readyd) val=$h8s rise=1 targ v(xc.ovrb) val=$h5s fall=1
meas tran q1 trig v(xc.readyd) val=$h8s rise=1 targ v(xc.sel1b) val=$h5s fall=1
meas tran q2 trig v(xc.readyd) val=$h8s rise=1 targ v(xc.sel0b) val=$h5s fall=1
meas tran q3 trig v(xc.readyd) val=$h8s rise=1 targ v(s2c) val=$h5s rise=1
meas tran q4 trig v(xc.readyd) val=$h8s rise=1 targ v(sb2c) val=$h5s fall=1
meas tran q5 trig v(xc.readyd) val=$h8s rise=1 targ v(benc) val=$h5s rise=1
meas tran q6 trig v(xc.readyd) val=$h8s rise=1 targ v(t0c) val=$h5s rise=1
meas tran q7 trig v(xc.readyd) val=$h8s rise=1 targ v(t4c) val=$h5s fall=1
meas tran q8 trig v(xc.readyd) val=$h8s rise=1 targ v(tb0c) val=$h5s fall=1
meas tran q9 trig v(xc.readyd) val=$h8s rise=1 targ v(tb4c) val=$h5s rise=1
* fall
meas tran p0 trig v(xc.readyd) val=$h2s fall=1 td=$tens targ v(xc.ovrb) val=$h5s rise=1 td=$tens
meas tran p1 trig v(xc.readyd) val=$h2s fall=1 td=$tens targ v(xc.sel1b) val=$h5s rise=1 td=$tens
meas tran p2 trig v(xc.readyd) val=$h2s fall=1 td=$tens targ v(xc.sel0b) val=$h5s rise=1 td=$tens
meas tran p3 trig v(xc.readyd) val=$h2s fall=1 td=$tens targ v(s2c) val=$h5s fall=1 td=$tens
meas tran p4 trig v(xc.readyd) val=$h2s fall=1 td=$tens targ v(sb2c) val=$h5s rise=1 td=$tens
meas tran p5 trig v(xc.readyd) val=$h2s fall=1 td=$tens targ v(benc) val=$h5s fall=1 td=$tens
meas tran p6 trig v(xc.readyd) val=$h2s fall=1 td=$tens targ v(t0c) val=$h5s fall=1 td=$tens
meas tran p7 trig v(xc.readyd) val=$h2s fall=1 td=$tens targ v(t4c) val=$h5s rise=1 td=$tens
meas tran p8 trig v(xc.readyd) val=$h2s fall=1 td=$tens targ v(tb0c) val=$h5s rise=1 td=$tens
meas tran p9 trig v(xc.readyd) val=$h2s fall=1 td=$tens targ v(tb4c) val=$h5s fall=1 td=$tens
let q[0] = q0
let q[1] = q1
let q[2] = q2
let q[3] = q3
let q[4] = q4
let q[5] = q5
let q[6] = q6
let q[7] = q7
let q[8] = q8
let q[9] = q9
let q[10] = p0
let q[11] = p1
let q[12] = p2
let q[13] = p3
let q[14] = p4
let q[15] = p5
let q[16] = p6
let q[17] = p7
let q[18] = p8
let q[19] = p9
* resolution: the longest time step from 0.5 ns before each edge to 1.5 ns after it
let nt = length(time)
let tstep = time[1,nt-1] - time[0,nt-2]
let tmid = time[1,nt-1]
let rstep = vecmax(tstep * (tmid gt r1 - 0.5n) * (tmid lt r1 + 1.5n)) / 1p
let fstep = vecmax(tstep * (tmid gt f8 - 0.5n) * (tmid lt f8 + 1.5n)) / 1p
* outputs on while READYD is below 80 %, power-up to EN low
let svc = v(vddc)
let onc = (v(s2c) gt svc/2) + (v(benc) gt svc/2) + (v(t0c) gt svc/2) + (v(tb4c) gt svc/2) + (v(tb3c) gt svc/2)
let viol = (onc  gt  0.5) * (v(xc.readyd)  lt  svc * 0.8) * (svc  gt  2) * (time  lt  $tens)
let err_edges = mean(q le 0) * 20 + (rstep gt 30) + (fstep gt 30) + mean(viol) * length(viol)
let logic5_errors = $err_mains + err_edges
meas tran rrise trig v(xc.readyd) val=$h2s rise=1 targ v(xc.readyd) val=$h8s rise=1
meas tran rfall trig v(xc.readyd) val=$h8s fall=1 td=$tens targ v(xc.readyd) val=$h2s fall=1 td=$tens
let readyd_rise_ps = rrise / 1p
let readyd_fall_ps = rfall / 1p
let rise_margin_ps = vecmin(q[0,9]) / 1p
let fall_margin_ps = vecmin(q[10,19]) / 1p
echo "logic5_errors = $&logic5_errors"
echo "errors_a = $err_as"
echo "errors_b = $err_bs"
echo "errors_c = $err_cs"
echo "errors_edges = $&err_edges"
echo "c_readyd_at_11us = $pre_cs"
echo "readyd_rise_ps = $&readyd_rise_ps"
echo "readyd_fall_ps = $&readyd_fall_ps"
echo "rise_margin_ps = $&rise_margin_ps"
echo "fall_margin_ps = $&fall_margin_ps"
echo "rise_step_ps = $&rstep"
echo "fall_step_ps = $&fstep"
print q
* E: VDDL swept up and down
dc vddle 0.8 1.8 1m
meas dc vddlg_dc_v when v(xe.vddlg)=$hvs rise=1
echo "vddlg_dc_v = $&vddlg_dc_v"
dc vddle 1.8 0.8 -1m
meas dc vddlg_dc_dn_v when v(xe.vddlg)=$hvs fall=1
echo "vddlg_dc_dn_v = $&vddlg_dc_dn_v"
.endc
.end
