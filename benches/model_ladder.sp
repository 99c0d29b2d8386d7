bowref model_ladder: trim ladder and R2, resistance against code and temperature
*-------------------------------------------------------------------------------
* model_ladder.sp  Rtap(code) and R2 for the model
*-------------------------------------------------------------------------------
* The ladder carries the core's 5 uA from XB into TOPB, held at 2.5 V; the tree's
* gate nets come from the code as the 5 V logic drives them. R2 carries 15 uA into
* QCE at 0.7 V. Rtap is V(T) - V(TOPB) over the ladder current.
.param tcode = 16
.param b4 = {floor(tcode/16) - 2*floor(tcode/32)}
.param b3 = {floor(tcode/8) - 2*floor(tcode/16)}
.param b2 = {floor(tcode/4) - 2*floor(tcode/8)}
.param b1 = {floor(tcode/2) - 2*floor(tcode/4)}
.param b0 = {floor(tcode) - 2*floor(tcode/2)}
VDD   vdd  0    dc {vdd}
IL    0    xb   dc 5u
VTB   topb 0    dc 2.5
IR2   0    vref dc 15u
VQ    qce  0    dc 0.7
ET4   t4   0    vol = '{vdd}*b4'
ET3   t3   0    vol = '{vdd}*b3'
ET2   t2   0    vol = '{vdd}*b2'
ET1   t1   0    vol = '{vdd}*b1'
ET0   t0   0    vol = '{vdd}*b0'
EB4   tb4  0    vol = '{vdd}*(1-b4)'
EB3   tb3  0    vol = '{vdd}*(1-b3)'
EB2   tb2  0    vol = '{vdd}*(1-b2)'
EB1   tb1  0    vol = '{vdd}*(1-b1)'
EB0   tb0  0    vol = '{vdd}*(1-b0)'
XTRIM xb topb t vref qce t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd 0 bowref_trim

.control
let code = 0
while code le 31
  alterparam tcode = $&code
  reset
  foreach tc -40 -25 -10 5 20 27 35 50 65 80 95 110 125
    option temp = $tc
    op
    let rtap = (v(t) - v(topb)) / 5u
    let r2 = (v(vref) - v(qce)) / 15u
    echo "ladder code $&code temp $tc rtap_ohm $&rtap r2_ohm $&r2"
    destroy
  end
  let code = code + 1
end
.endc
.end
