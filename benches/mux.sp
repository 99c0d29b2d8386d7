bowref mux: VREF movement while the test mux switches (finding R3) and TBUF current (R10)
*-------------------------------------------------------------------------------
* mux.sp  VREF movement while the test mux switches
*-------------------------------------------------------------------------------
* mux_vss_peak_ua includes the switching spikes of the logic and level shifters, so it
* is printed only. The test buffer's own current comes from tbuf_func.
.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
VDD vdd 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
VSSM vssm 0 0 $ macro ground return
* SEL 00, 01, 10, 11, 00 every 150 us
VC6 c6n 0 pwl(0 0 300u 0 300.01u 1 600u 1 600.01u 0)
VC5 c5n 0 pwl(0 0 150u 0 150.01u 1 300u 1 300.01u 0 450u 0 450.01u 1 600u 1 600.01u 0)
EC6 c6 0 vol='v(vddl)*v(c6n)'
EC5 c5 0 vol='v(vddl)*v(c5n)'
XDUT vdd vssm vddl vdd vdd 0 0 0 0 0 c6 c5 0 0 0 0 0 vref tout rstn bowref_analog

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref) v(tout) i(VSSM)
tran 0.05u 700u uic
let worst = 0
foreach te 150 300 450 600
  let t0 = $te*1e-6 - 5e-6
  let t1 = $te*1e-6
  let t2 = $te*1e-6 + 100e-6
  meas tran vb avg v(vref) from=$&t0 to=$&t1
  meas tran vmx max v(vref) from=$&t1 to=$&t2
  meas tran vmn min v(vref) from=$&t1 to=$&t2
  let mv = abs(vmx - vb)*1e6
  let mv2 = abs(vmn - vb)*1e6
  if mv2 > mv
    let mv = mv2
  end
  echo "event $te us move_uv $&mv"
  if mv > worst
    let worst = mv
  end
  meas tran tb find v(tout) at=$&t2
  echo "event $te us tout_v $&tb"
end
echo "vref_move_uv = $&worst"
* macro ground current above idle
meas tran i0 avg i(VSSM) from=140u to=150u
meas tran ipk max i(VSSM) from=150u to=700u
let mux_vss_peak_ua = (ipk - i0)*1e6
echo "mux_vss_peak_ua = $&mux_vss_peak_ua"
.endc
.end
