bowref psrr: VREF / VDD at 1 kHz, 100 pF on VREF, trim code 16
*-------------------------------------------------------------------------------
* psrr.sp  VREF supply rejection
*-------------------------------------------------------------------------------
.include $ROOT/benches/ac_path.inc
VDD vdd 0 dc {vdd} ac 1
XP vdd 0 vref t t g g 0 bowref_acpath
CL vref 0 100p
.nodeset v(g)={vdd-1.3}
.control
op
let vr = v(vref)
echo "psrr_vref_op_v = $&vr"
ac dec 20 10 100k
let h = vdb(vref)
wrdata psrr_curve.txt h
meas ac h1k find h at=1k
meas ac h100 find h at=100
meas ac h10k find h at=10k
let psrr_1k_db = -h1k
let psrr_100_db = -h100
let psrr_10k_db = -h10k
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100_db = $&psrr_100_db"
echo "psrr_10k_db = $&psrr_10k_db"
.endc
.end
