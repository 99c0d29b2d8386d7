*-------------------------------------------------------------------------------
* res_xhigh_po_linear.inc  res_xhigh_po with a linear body
*-------------------------------------------------------------------------------
* ngspice gives the kit's behavioural body neither its tc1/tc2 nor thermal noise, and
* the body stalls operating points and transients of the whole reference. This body
* has the kit's value at zero bias and its own tc1, tc2 and tnom. The voltage
* coefficients are dropped (under 0.1 % across any bowref resistor). Heads, parasitic
* capacitance and mismatch are the kit's. Include it after the kit's models.
.subckt bowref_res_xhigh_po_lin r0 r1 sub mult=1
+ w=1 l=1
* the kit's own expressions
.param leff = {l-0.0592}
.param weff = {w-0.056+2*sw_polycd}
.param rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
.param rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
.param rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
.param rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
rend1 r0 t1 reshead_lin r = {rhead}
rend2 t2 r1 reshead_lin r = {rhead}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
rbody t1 t2 resbody_lin r = {rbody}
.model resbody_lin r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead_lin r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends bowref_res_xhigh_po_lin
