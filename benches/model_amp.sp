bowref model_amp: error amplifier input offset against common mode and temperature
*-------------------------------------------------------------------------------
* model_amp.sp  amplifier offset for the model
*-------------------------------------------------------------------------------
* In the loop INP is the trim tap T and INN is TOPA. The tail copy and the mirror
* unit's current follow the core's I, so both sweep.
VDD   vdd  0 dc {vdd}
.include $ROOT/benches/amp_servo.inc

.control
foreach tc -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp = $tc
  foreach bias 3e-6 5e-6 9.5e-6
    alter IIBN dc = $bias
    alter IAREF dc = $bias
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
