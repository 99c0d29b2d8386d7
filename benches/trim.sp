bowref trim: VREF at every code of the TRIM pins at 27 C, and the best code
*-------------------------------------------------------------------------------
* trim.sp  VREF at every trim code, 27 C
*-------------------------------------------------------------------------------
* Each code is its own power-up. Stepping the code within one transient stops ngspice
* with "timestep too small" at the tree's switching edges.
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
option temp=27
set bestc = 16
set beste = 1
let k = 0
while k < 32
  alterparam tcode = $&k
  reset
  * reset re-reads .temp
  option temp=27
  tran 0.2u 150u uic
  meas tran vk avg v(vref) from=140u to=150u
  let vmv = vk*1000
  echo "code $&k vref_mv $&vmv"
  let er = abs(vk - 1.2)
  if er < $beste
    set beste = "$&er"
    set bestc = "$&k"
  end
  let k = k + 1
  destroy
end
echo "best_code = $bestc"
.endc
.end
