* devices_allowed.spice  the specification's devices only
.subckt fine A B VDD VSS
XN1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 $ not sky130_fd_pr__nfet_05v0_nvt
XR1 A B VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=20
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends fine
