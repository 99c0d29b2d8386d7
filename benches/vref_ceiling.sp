bowref vref_ceiling: highest VREF over supply ramps and brown-outs (finding R11)
*-------------------------------------------------------------------------------
* vref_ceiling.sp  VREF peak over supply ramps and brown-outs
*-------------------------------------------------------------------------------
.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
.param tr=10u tdip=1 vlo=0 tf=100u th=100u tup=1m
* ramp, or ramp, dip to vlo and recover
VDD vdd 0 pwl(0 0 {tr} {vdd} {tdip} {vdd} {tdip+tf} {vlo} {tdip+tf+th} {vlo} {tdip+tf+th+tup} {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
XDUT vdd 0 vddl vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 vref tout rstn bowref_analog

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref)
set vall = 0

*---- supply ramps from 0 ------------------------------------------------------
alterparam tr = 10u
reset
tran 0.1u 100u uic
meas tran vpk max v(vref)
echo "ceil_ramp10u_v = $&vpk"
if vpk gt $vall
  set vall = "$&vpk"
end
destroy all

alterparam tr = 100u
reset
tran 0.5u 250u uic
meas tran vpk max v(vref)
echo "ceil_ramp100u_v = $&vpk"
if vpk gt $vall
  set vall = "$&vpk"
end
destroy all

alterparam tr = 1m
reset
tran 2u 1.1m uic
meas tran vpk max v(vref)
echo "ceil_ramp1m_v = $&vpk"
if vpk gt $vall
  set vall = "$&vpk"
end
destroy all

alterparam tr = 10m
reset
tran 10u 10.1m uic
meas tran vpk max v(vref)
echo "ceil_ramp10m_v = $&vpk"
if vpk gt $vall
  set vall = "$&vpk"
end
destroy all

*---- brown-outs from the settled reference ------------------------------------
alterparam tr = 10u
alterparam tdip = 100u
alterparam vlo = 2.5
reset
tran 1u 1.45m uic
meas tran vpk max v(vref)
echo "ceil_dip25_v = $&vpk"
if vpk gt $vall
  set vall = "$&vpk"
end
destroy all

alterparam vlo = 3.5
reset
tran 1u 1.45m uic
meas tran vpk max v(vref)
echo "ceil_dip35_v = $&vpk"
if vpk gt $vall
  set vall = "$&vpk"
end
destroy all

alterparam vlo = 4.0
reset
tran 1u 1.45m uic
meas tran vpk max v(vref)
echo "ceil_dip40_v = $&vpk"
if vpk gt $vall
  set vall = "$&vpk"
end
echo "vref_ceiling_v = $vall"
.endc
.end
