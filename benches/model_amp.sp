bowref model_amp: error amplifier input offset against common mode and temperature
*-------------------------------------------------------------------------------
* model_amp.sp  amplifier offset for the model
*-------------------------------------------------------------------------------
* amp_ol's servo: G is held where a 40/8 mirror unit at 5 uA puts it by a servo on
* INP, closed at DC only; INN sits at the common mode. The offset printed is
* V(INP) - V(INN) at balance: in the loop INP is the trim tap T and INN is TOPA.
* The tail copy and the mirror unit's current follow the core's I, so both sweep.
VDDA  vdda 0 dc {vdd}
VAUX  vaux 0 dc {vdd}
IIBN  vaux ibn dc 5u
XPR   gref gref vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
IREF  gref 0 dc 5u
VCM   vcm  0 dc 2.6
VINN  inn  vcm dc 0
EINP  inp  vcm fr f 1
RSV   g    f   1e9
CSV   f    0   1
RSR   gref fr  1e9
CSR   fr   0   1
VEN   en_b 0 dc 0
CG    g    vdda 20p
XAMP  vdda 0 inp inn g ibn en_b bowref_amp

.control
foreach tc -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp = $tc
  foreach bias 3e-6 5e-6 9.5e-6
    alter IIBN dc = $bias
    alter IREF dc = $bias
    foreach cm 2.0 2.5 3.0 3.5
      alter VCM dc = $cm
      op
      let vos = v(inp) - v(inn)
      echo "amp temp $tc bias_a $bias cm_v $cm vos_v $&vos"
      destroy
    end
  end
end
.endc
.end
