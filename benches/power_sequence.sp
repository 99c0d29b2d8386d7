bowref power_sequence: the macro through VDD and VDDL power sequences (finding R4)
*-------------------------------------------------------------------------------
* power_sequence.sp  macro power sequences, test port in reset
*-------------------------------------------------------------------------------
* The sequences run back to back in one transient, both supplies down and held at
* 0 for 20 us between them: the co-simulated test port can be started once a run.
* E5 (OVR 1, SEL 11, TT 5) let through would drop VREF by 11 codes and turn the test
* buffer on; 0A (OVR 0, TT 10) after RSTN_L rises must reach C4..C0 and leave VREF
* where the pins put it.

.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bowref.spice

*---- supplies ---------------------------------------------------------------------
* VDDL first 0-150 us, together 180-300 us, VDDL late 330-570 us (absent until
* 450 us), VDDL first again 600-750 us; EN on VDD, TRIM = 16 on the pins
.csparam vddn = {vdd}
.csparam vddln = {vddl}
VDD   vdd  0 pwl(0 0 25u 0 35u {vdd} 150u {vdd} 160u 0 180u 0 190u {vdd} 300u {vdd} 310u 0
+                330u 0 340u {vdd} 570u {vdd} 580u 0 625u 0 635u {vdd})
VDDL  vddl 0 pwl(0 0 5u {vddl} 150u {vddl} 160u 0 180u 0 190u {vddl} 300u {vddl} 310u 0
+                450u 0 455u {vddl} 570u {vddl} 580u 0 600u 0 605u {vddl})

*---- tester -----------------------------------------------------------------------
* first sequence only: E5 three times from 6.5 us, 0A from 90.5 us; 1 MHz TCK, TDI
* moves on its fall, TLAT after each eighth bit
VTCKA  tck_a  0      pulse(0 {vddl} 6.5u 2n 2n 0.5u 1u 24)
VTCKB  tck_s  tck_a  pulse(0 {vddl} 90.5u 2n 2n 0.5u 1u 8)
VTLATA tlat_a 0      pulse(0 {vddl} 13.75u 2n 2n 0.5u 8u 3)
VTLATB tlat_s tlat_a pulse(0 {vddl} 97.75u 2n 2n 0.5u 1u 1)
VTDI   tdi_s  0      pwl(0 0 6u 0 6.002u {vddl} 9u {vddl} 9.002u 0 11u 0 11.002u {vddl}
+                        12u {vddl} 12.002u 0 13u 0 13.002u {vddl} 17u {vddl} 17.002u 0
+                        19u 0 19.002u {vddl} 20u {vddl} 20.002u 0 21u 0 21.002u {vddl}
+                        25u {vddl} 25.002u 0 27u 0 27.002u {vddl} 28u {vddl} 28.002u 0
+                        29u 0 29.002u {vddl} 30u {vddl} 30.002u 0
+                        94u 0 94.002u {vddl} 95u {vddl} 95.002u 0 96u 0 96.002u {vddl}
+                        97u {vddl} 97.002u 0)
RTCK   tck_s  tck    50
RTDI   tdi_s  tdi    50
RTLAT  tlat_s tlat   50
CTCK   tck    0      5p
CTDI   tdi    0      5p
CTLAT  tlat   0      5p

*---- macro and loads --------------------------------------------------------------
XDUT vdd 0 vddl vdd vdd 0 0 0 0 tck tdi tlat vref tout bowref
CL   vref 0  100p
RT   tout tt 1k
CT   tt   0  100p

.control
save v(vref) v(vdd) v(vddl) v(tout) v(xdut.rstn_l) v(xdut.xa.xref.ben)
+ v(xdut.c7) v(xdut.c6) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)

*---- test port from its RTL -------------------------------------------------------
shell rm -f bowref_tport.vvp
shell echo +timescale+1ns/1ps | iverilog -g2012 -c /dev/stdin -o bowref_tport.vvp $ROOT/rtl/bowref_tport.sv || echo error: the test port RTL did not compile

tran 0.1u 750u uic

*---- sequences --------------------------------------------------------------------
compose pstart  values 0      180e-6 330e-6 600e-6
compose pend    values 150e-6 300e-6 570e-6 750e-6
compose psettle values 85e-6  240e-6 390e-6 685e-6
let hl = 0.5*vddln
let hv = 0.5*vddn
meas tran vpin avg v(vref) from=440u to=450u
let early = v(xdut.rstn_l) * (v(vdd) lt hv)
let vmove = 1000*abs(v(vref) - vpin)
let nerr = 0
let worstmv = 0
let worstearly = 0
let i = 0
while i lt 4
  let t0 = pstart[i]
  let t1 = pend[i]
  let ts = psettle[i]
  let tf = t1 - 5e-6
  let e = 0

* OVR and SEL at the port, and the test buffer
  meas tran c7x max v(xdut.c7) from=$&t0 to=$&t1
  meas tran c6x max v(xdut.c6) from=$&t0 to=$&t1
  meas tran c5x max v(xdut.c5) from=$&t0 to=$&t1
  meas tran benx max v(xdut.xa.xref.ben) from=$&t0 to=$&t1
  meas tran toutx max v(tout) from=$&ts to=$&t1
  if c7x gt hl
    let e = e + 1
  end
  if c6x gt hl
    let e = e + 1
  end
  if c5x gt hl
    let e = e + 1
  end
  if benx gt hv
    let e = e + 1
  end
  if toutx gt 0.1
    let e = e + 1
  end

* VREF: pinned value once settled, ceiling, final
  meas tran mv max vmove from=$&ts to=$&t1
  meas tran vpk max v(vref) from=$&t0 to=$&t1
  meas tran vfin avg v(vref) from=$&tf to=$&t1
  if mv gt worstmv
    let worstmv = mv
  end
  if mv gt 1
    let e = e + 1
  end
  if vpk gt 1.3
    let e = e + 1
  end
  if abs(vfin - vpin) gt 0.01*vpin
    let e = e + 1
  end

* RSTN_L: low while VDD is absent, high by the end where VDDL is up
  meas tran rearly max early from=$&t0 to=$&t1
  meas tran rend find v(xdut.rstn_l) at=$&t1
  if rearly gt worstearly
    let worstearly = rearly
  end
  if rearly gt hl
    let e = e + 1
  end
  if rend lt hl
    let e = e + 1
  end
  let trise_us = -1
  if rend gt hl
    meas tran trise when v(xdut.rstn_l)=$&hl rise=last from=$&t0 to=$&t1
    let trise_us = 1e6*trise
  end

  echo "sequence $&i errors $&e rstn_rise_us $&trise_us vref_move_mv $&mv vref_peak_v $&vpk vref_end_v $&vfin"
  let nerr = nerr + e
  let i = i + 1
end

*---- first sequence: E5 ended before RSTN_L rose; 0A reached the port -------------
let tfirst = 0
meas tran rfirst max v(xdut.rstn_l) from=0 to=150u
if rfirst gt hl
  meas tran tfirst when v(xdut.rstn_l)=$&hl rise=1 from=0 to=150u
end
if tfirst lt 30.5e-6
  let nerr = nerr + 1
end
meas tran c4a find v(xdut.c4) at=110u
meas tran c3a find v(xdut.c3) at=110u
meas tran c2a find v(xdut.c2) at=110u
meas tran c1a find v(xdut.c1) at=110u
meas tran c0a find v(xdut.c0) at=110u
let live = (c4a lt hl) + (c3a gt hl) + (c2a lt hl) + (c1a gt hl) + (c0a lt hl)
if live lt 5
  let nerr = nerr + 1
end
echo "first live_bits $&live of 5"

meas tran vpeak max v(vref) from=0 to=750u
if vpeak gt 1.3
  let nerr = nerr + 1
end
let pseq_rstn_first_us = 1e6*tfirst
echo "pseq_errors = $&nerr"
echo "pseq_vref_peak_v = $&vpeak"
echo "pseq_vref_pin_v = $&vpin"
echo "pseq_vref_move_mv = $&worstmv"
echo "pseq_rstn_early_v = $&worstearly"
echo "pseq_rstn_first_us = $&pseq_rstn_first_us"
.endc
.end
