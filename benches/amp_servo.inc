*-------------------------------------------------------------------------------
* amp_servo.inc  the error amplifier in amp_ol's servo, for the model
*-------------------------------------------------------------------------------
* A deck gives VDD (vdd). G (ag) is held where a 40/8 mirror unit at IAREF puts it by
* a servo on INP, closed at DC only; INN sits at VCM. IIBN is the tail copy. VIN is
* the noise input; at DC, V(INP) - V(INN) is the offset.
IIBN  vdd  ibna  dc 5u
XPR   agref agref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
IAREF agref 0    dc 5u
VCM   vcm  0     dc 2.9
VINN  inn  vcm   dc 0
EINP  sv   vcm   fr f 1
VIN   inp  sv    dc 0 ac 1
RSV   ag   f     1e9
CSV   f    0     1
RSR   agref fr   1e9
CSR   fr   0     1
CG    ag   vdd   20p
XAMP  vdd  0 inp inn ag ibna 0 bowref_amp
