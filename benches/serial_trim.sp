bowref serial_trim: trim codes and a test-mux selection through the serial test port
*-------------------------------------------------------------------------------
* serial_trim.sp  codes shifted in at the port, VREF read back
*-------------------------------------------------------------------------------
* TRIM = 16 on the pins throughout. Each word is MSB first (OVR, SEL1, SEL0, TT4..TT0)
* and is read back at C7..C0 as well as through VREF and TOUT.

.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bowref.spice

*---- supplies ---------------------------------------------------------------------
.csparam vddn = {vdd}
.csparam vddln = {vddl}
VDD   vdd  0 pwl(0 0 10u {vdd})
VDDL  vddl 0 pwl(0 0 10u {vddl})

*---- tester -----------------------------------------------------------------------
* 94 (OVR 1, SEL 00, TT 20) from 100 us, 8C (TT 12) from 180 us, D0 (SEL 10, TT 16)
* from 260 us; 1 MHz TCK, TDI moves on its fall, TLAT after the eighth bit
VTCKA  tck_a  0      pulse(0 {vddl} 100.5u 2n 2n 0.5u 1u 8)
VTCKB  tck_b  tck_a  pulse(0 {vddl} 180.5u 2n 2n 0.5u 1u 8)
VTCKC  tck_s  tck_b  pulse(0 {vddl} 260.5u 2n 2n 0.5u 1u 8)
VTLAT  tlat_s 0      pulse(0 {vddl} 107.75u 2n 2n 0.5u 80u 3)
VTDI   tdi_s  0      pwl(0 0 100u 0 100.002u {vddl} 101u {vddl} 101.002u 0 103u 0 103.002u {vddl}
+                        104u {vddl} 104.002u 0 105u 0 105.002u {vddl} 106u {vddl} 106.002u 0
+                        180u 0 180.002u {vddl} 181u {vddl} 181.002u 0 184u 0 184.002u {vddl}
+                        186u {vddl} 186.002u 0
+                        260u 0 260.002u {vddl} 262u {vddl} 262.002u 0 263u 0 263.002u {vddl}
+                        264u {vddl} 264.002u 0)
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
save v(vref) v(tout) v(xdut.xa.xref.topa) v(xdut.rstn_l)
+ v(xdut.c7) v(xdut.c6) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)

*---- test port from its RTL -------------------------------------------------------
shell rm -f bowref_tport.vvp
shell echo +timescale+1ns/1ps | iverilog -g2012 -c /dev/stdin -o bowref_tport.vvp $ROOT/rtl/bowref_tport.sv || echo error: the test port RTL did not compile

tran 0.1u 390u uic

let hl = 0.5*vddln
let nerr = 0
meas tran rstn find v(xdut.rstn_l) at=90u
if rstn lt hl
  let nerr = nerr + 1
end

*---- words at C7..C0 --------------------------------------------------------------
compose tread values 170e-6 250e-6 380e-6
compose word  values 148 140 208
let k = 0
while k lt 3
  let t = tread[k]
  let w = word[k]
  let got = 0
  meas tran b7 find v(xdut.c7) at=$&t
  meas tran b6 find v(xdut.c6) at=$&t
  meas tran b5 find v(xdut.c5) at=$&t
  meas tran b4 find v(xdut.c4) at=$&t
  meas tran b3 find v(xdut.c3) at=$&t
  meas tran b2 find v(xdut.c2) at=$&t
  meas tran b1 find v(xdut.c1) at=$&t
  meas tran b0 find v(xdut.c0) at=$&t
  let got = 128*(b7 gt hl) + 64*(b6 gt hl) + 32*(b5 gt hl) + 16*(b4 gt hl)
  let got = got + 8*(b3 gt hl) + 4*(b2 gt hl) + 2*(b1 gt hl) + (b0 gt hl)
  echo "word $&w read $&got"
  if got ne w
    let nerr = nerr + 1
  end
  let k = k + 1
end

*---- VREF against code 16 ---------------------------------------------------------
meas tran v16 avg v(vref) from=90u to=100u
meas tran v20 avg v(vref) from=170u to=180u
meas tran v12 avg v(vref) from=250u to=260u
meas tran vsel avg v(vref) from=380u to=390u
let move20 = 1000*(v20 - v16)
let move12 = 1000*(v12 - v16)
let step = (move20 - move12)/8
let up = move20/4
let down = -move12/4
if up lt 1.5
  let nerr = nerr + 1
end
if up gt 4.5
  let nerr = nerr + 1
end
if down lt 1.5
  let nerr = nerr + 1
end
if down gt 4.5
  let nerr = nerr + 1
end
let selmv = 1000*(vsel - v16)
if abs(selmv) gt 1
  let nerr = nerr + 1
end

*---- TOUT against TOPA ------------------------------------------------------------
meas tran tout avg v(tout) from=380u to=390u
meas tran topa avg v(xdut.xa.xref.topa) from=380u to=390u
let toutmv = 1000*(tout - topa)
if abs(toutmv) gt 5
  let nerr = nerr + 1
end

echo "serial_errors = $&nerr"
echo "serial_vref16_v = $&v16"
echo "serial_move20_mv = $&move20"
echo "serial_move12_mv = $&move12"
echo "serial_step_mv = $&step"
echo "serial_sel_move_mv = $&selmv"
echo "serial_tout_topa_mv = $&toutmv"
.endc
.end
