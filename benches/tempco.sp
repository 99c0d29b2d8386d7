bowref tempco: box-method tempco, -40 to 125 C, after a single-point trim at 27 C
* The trim: codes are powered up at 27 C (VREF averaged over 140..150 us) in a
* search that ends at the code nearest 1.200 V. Then, with that code on the pins, the reference
* is powered up again at each temperature from -40 to 125 C (15 C steps and 27 C) and
* VREF read at 140..150 us. benches/tempco_post.py reads the 'temp T vref_v V' lines
* of run.log and prints tempco_ppm = (max - min) / (VREF(27 C) x 165 C), in ppm/C.
* The corner's process and supply hold throughout; its temperature is replaced.
.include $ROOT/spice/bowref_ref.spice
.include $ROOT/spice/bowref_analog.spice
.param tcode=16
.param b4 = {floor(tcode/16) - 2*floor(tcode/32)}
.param b3 = {floor(tcode/8) - 2*floor(tcode/16)}
.param b2 = {floor(tcode/4) - 2*floor(tcode/8)}
.param b1 = {floor(tcode/2) - 2*floor(tcode/4)}
.param b0 = {floor(tcode) - 2*floor(tcode/2)}
VDD vdd 0 pwl(0 0 10u {vdd})
VDDL vddl 0 pwl(0 0 10u {vddl})
* TRIM pins: VDD or VSS, following the supply ramp
ET4 trim4 0 vol='v(vdd)*b4'
ET3 trim3 0 vol='v(vdd)*b3'
ET2 trim2 0 vol='v(vdd)*b2'
ET1 trim1 0 vol='v(vdd)*b1'
ET0 trim0 0 vol='v(vdd)*b0'
XDUT vdd 0 vddl vdd trim4 trim3 trim2 trim1 trim0 0 0 0 0 0 0 0 0 vref tout rstn bowref_analog
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref)

*---- single-point trim at 27 C ------------------------------------------------
* Code 16 first, then a jump by its error over a nominal 3.5 mV step, then a walk
* towards 1.200 V until two adjacent codes straddle it; the nearer one is kept.
* At most 32 power-ups. The temperature is set again after every reset, which
* re-reads the corner's .temp.
let k = 16
let best = 1
let bestc = 16
let prevk = -9
let preverr = 0
let done = 0
let n = 0
while done eq 0
  alterparam tcode = $&k
  reset
  option temp=27
  tran 0.2u 150u uic
  meas tran vk avg v(vref) from=140u to=150u
  let vmv = vk*1000
  echo "code $&k vref_mv $&vmv"
  let er = vk - 1.2
  if abs(er) lt best
    let best = abs(er)
    let bestc = k
  end
  let n = n + 1
  let dir = 1
  if er gt 0
    let dir = -1
  end
  let next = k + dir
  if n eq 1
    let next = k - floor(er/0.0035 + 0.5)
    if next eq k
      let next = k + dir
    end
  end
  if abs(k - prevk) eq 1
    if er*preverr le 0
      let done = 1
    end
  end
  if next lt 0
    let done = 1
  end
  if next gt 31
    let done = 1
  end
  if n ge 32
    let done = 1
  end
  let preverr = er
  let prevk = k
  let k = next
  destroy
end
echo "trim at 27 C: code $&bestc"

*---- temperature sweep at the trimmed code ------------------------------------
alterparam tcode = $&bestc
reset
foreach tc -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp = $tc
  tran 0.2u 150u uic
  meas tran vt avg v(vref) from=140u to=150u
  echo "temp $tc vref_v $&vt"
  destroy
end
echo "tempco_code = $&bestc"
.endc
.end
