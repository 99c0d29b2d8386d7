bowref tempco: box-method tempco, -40 to 125 C, after a single-point trim at 27 C
*-------------------------------------------------------------------------------
* tempco.sp  trimmed VREF from -40 to 125 C
*-------------------------------------------------------------------------------
* The corner's process and supply hold throughout and its temperature is replaced.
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
* TRIM pins
ET4 trim4 0 vol='v(vdd)*b4'
ET3 trim3 0 vol='v(vdd)*b3'
ET2 trim2 0 vol='v(vdd)*b2'
ET1 trim1 0 vol='v(vdd)*b1'
ET0 trim0 0 vol='v(vdd)*b0'
XDUT vdd 0 vddl vdd trim4 trim3 trim2 trim1 trim0 0 0 0 0 0 0 0 0 vref tout rstn bowref_analog

* loads
CL vref 0 100p
RT tout tt 1k
CT tt 0 100p
.control
save v(vref)

*---- single-point trim at 27 C ------------------------------------------------
* Code 16, a jump by its error over 3.5 mV, then a walk until two adjacent codes
* straddle 1.200 V. Every reset re-reads the corner's .temp, so the temperature is set
* again each time.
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
