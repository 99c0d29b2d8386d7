bowref ls_func: bowref_ls function, delay, static current, VDDL-absent state
*-------------------------------------------------------------------------------
* ls_func.sp  level shifter function, delay, current
*-------------------------------------------------------------------------------
* VDD first, VDDL from 20 us, IN toggling from 40 us
VDD vdd 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 20u 0 30u {vddl})
VIN in 0 pwl(0 0 40u 0 40.001u {vddl} 44u {vddl} 44.001u 0 48u 0 48.001u {vddl} 52u {vddl} 52.001u 0
+ 56u 0 56.001u {vddl} 60u {vddl} 60.001u 0 64u 0 64.001u {vddl} 68u {vddl} 68.001u 0 72u 0)
XDUT vdd vddl 0 in out outb bowref_ls
* a few 5 V logic inputs
COUT out 0 10f
COUTB outb 0 10f
.control
tran 2n 72u
* VDDL absent
meas tran vddl0_out find v(out) at=18u
meas tran vddl0_outb find v(outb) at=18u
* delays: first rising and first falling IN edge
let nl = length(v(vdd))-1
let vh = 0.5*v(vdd)[nl]
let vlh = 0.5*v(vddl)[nl]
meas tran dr_out trig v(in) val=$&vlh rise=1 targ v(out) val=$&vh td=40u rise=1
meas tran df_out trig v(in) val=$&vlh fall=1 targ v(out) val=$&vh td=40u fall=1
meas tran dr_outb trig v(in) val=$&vlh rise=1 targ v(outb) val=$&vh td=40u fall=1
meas tran df_outb trig v(in) val=$&vlh fall=1 targ v(outb) val=$&vh td=40u rise=1
* static current, IN = 1 (43-44 us) and IN = 0 (47-48 us)
meas tran idd_hi avg i(vdd) from=43u to=44u
meas tran iddl_hi avg i(vddl) from=43u to=44u
meas tran idd_lo avg i(vdd) from=47u to=48u
meas tran iddl_lo avg i(vddl) from=47u to=48u
* levels 2 us after each edge
meas tran o1 find v(out) at=42u
meas tran o2 find v(out) at=46u
meas tran o3 find v(out) at=50u
meas tran o4 find v(out) at=54u
meas tran o5 find v(out) at=58u
meas tran o6 find v(out) at=62u
meas tran o7 find v(out) at=66u
meas tran o8 find v(out) at=70u
meas tran b1 find v(outb) at=42u
meas tran b2 find v(outb) at=46u
meas tran b3 find v(outb) at=50u
meas tran b4 find v(outb) at=54u
meas tran b5 find v(outb) at=58u
meas tran b6 find v(outb) at=62u
meas tran b7 find v(outb) at=66u
meas tran b8 find v(outb) at=70u
let errs = (o1 lt vh) + (o2 gt vh) + (o3 lt vh) + (o4 gt vh) + (o5 lt vh) + (o6 gt vh) + (o7 lt vh) + (o8 gt vh)
let errs = errs + (b1 gt vh) + (b2 lt vh) + (b3 gt vh) + (b4 lt vh) + (b5 gt vh) + (b6 lt vh) + (b7 gt vh) + (b8 lt vh)
let ls_errors = errs
let d1 = dr_out
if df_out gt d1
  let d1 = df_out
end
if dr_outb gt d1
  let d1 = dr_outb
end
if df_outb gt d1
  let d1 = df_outb
end
let ls_delay_ns = d1*1e9
let ihi = abs(idd_hi) + abs(iddl_hi)
let ilo = abs(idd_lo) + abs(iddl_lo)
let ls_idd_na = ihi*1e9
if ilo gt ihi
  let ls_idd_na = ilo*1e9
end
let ls_vddl0_out_v = vddl0_out
echo "ls_errors = $&ls_errors"
echo "ls_delay_ns = $&ls_delay_ns"
echo "ls_idd_na = $&ls_idd_na"
echo "ls_vddl0_out_v = $&ls_vddl0_out_v"
echo "ls_vddl0_outb_v = $&vddl0_outb"
.endc
.end
