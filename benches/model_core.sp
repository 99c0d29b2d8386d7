bowref model_core: the core alone, stack difference and mirror ratios against temperature
*-------------------------------------------------------------------------------
* model_core.sp  stack difference and output ratio for the model
*-------------------------------------------------------------------------------
* The bias spans the core's I from -40 C at code 0 to 125 C at code 31.
VDD   vdd  0 dc {vdd}
IREF  gref 0 dc 5u
.include $ROOT/benches/core_stages.inc

.control
foreach tc -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp = $tc
  foreach bias 3e-6 5e-6 9.5e-6
    alter IREF dc = $bias
    op
    let dv = v(topa) - v(topb)
    let ib = i(VMB)
    let io = i(VMO)
    let vq = v(qce)
    let ta = v(topa)
    echo "core temp $tc bias_a $bias dv_v $&dv ib4_a $&ib iout_a $&io qce_v $&vq topa_v $&ta"
    destroy
  end
end
.endc
.end
