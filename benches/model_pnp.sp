bowref model_pnp: one pnp unit, VEB and base current against emitter current and temperature
*-------------------------------------------------------------------------------
* model_pnp.sp  pnp unit characteristic for the model
*-------------------------------------------------------------------------------
* The unit of every stack, W3p40, collector and base at VSS as at the bottom of a
* stack. Emitter currents span a stack B unit at -40 C (0.2 uA) to a stack A unit
* at 125 C (12 uA).
IE    0  e  dc 1u
VB    b  0  dc 0
XQ    0  b  e  sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
foreach tc -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp = $tc
  foreach ie 1e-7 1.5e-7 2e-7 3e-7 4.5e-7 7e-7 1e-6 1.5e-6 2.2e-6 3.3e-6 4.7e-6 6.8e-6 1e-5 1.5e-5
    alter IE dc = $ie
    op
    let veb = v(e)
    let ib = i(VB)
    echo "pnp temp $tc ie_a $ie veb_v $&veb ib_a $&ib"
    destroy
  end
end
.endc
.end
