*-------------------------------------------------------------------------------
* pnp_mismatch.inc  pnp_05v5_W3p40L3p40 with the documented XTI draw
*-------------------------------------------------------------------------------
* The kit's combined card ties XTI to the IS draw (sigma 0.011), while its reference
* card's statistics give XTI a draw of its own, sigma 0.3 a unit. This copy keeps the
* combined card's values and BF and IS draws and adds that XTI draw. With
* MC_MM_SWITCH at 0 it is the kit's device.

.subckt bowref_pnp_w3p40_mm c b e mult=1
.param dkispp5x  = 1.0046e+00
+ dkbfpp5x  = 1.1288e+00
+ dknfpp5x  = 1.0009e+00
+ dkisepp5x = 0.745
+ mm_bf  = {0.45*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is  = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_xti = {5*0.06*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
q1 c b e c bowref_pnp_w3p40_model

.model bowref_pnp_w3p40_model pnp level = 1
+ tref = 30 subs = 1

*---- capacitance --------------------------------------------------------------
+ cjc = '(9.155e-17*5.17*5.17+5.822e-16*4*5.17)*sw_func_nw_pw_cj'
+ cje = '(7.4079e-16*3.4*3.4+9.88e-17*4*3.4)*sw_func_psd_nw_cj'
+ cjs = 0
+ fc  = 0.5   mjc = 0.24   mje = 0.3    mjs = 0.24
+ vjc = 0.54  vje = 0.74   vjs = 0.54   xcjc = 1
+ ptf = 0     tf  = 6.15385e-010   tr = 5e-008   vtf = 1e-012
+ xtf = 0

*---- noise --------------------------------------------------------------------
+ af = 1.30180  kf = 4.9435066e-011

*---- dc -----------------------------------------------------------------------
+ bf  = '16.603*dkbfpp5x*sw_nw_rs_mult**0.95*(1+mm_bf)'
+ ise = '1.0310e-015*dkisepp5x*(1-mm_bf)'
+ is  = '7.1190e-018*dkispp5x / sw_func_rdp*(1+mm_is)'
+ vaf = '111.6 / sw_nw_rs_mult*(1-mm_bf)'
+ nf  = '1.000*dknfpp5x'
+ rb  = 73.32   re  = 5.3848   irb = 0.0002
+ rc  = 100.0   rbm = 25.19
+ ikf = 0.00038589   ne = 1.64
+ ns  = 1   br = 0.2675   iss = 0   nr = 1
+ var = 4.3   ikr = 0.0043   nkf = 0.426   isc = 1.9855e-015
+ nc  = 1.000

*---- temperature --------------------------------------------------------------
+ xti   = '5.0+mm_xti'
+ xtb   = 1.692
+ eg    = 1.125
+ tnf1  = 5.972e-006   tnf2 = -3.0e-008
+ tikf1 = -0.002456
.ends bowref_pnp_w3p40_mm
