* devices_foreign.spice  one device off the list, one resistor too wide
.subckt odd A B VDD VSS
XP1 A B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
* XN0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XN1 A B VSS VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=4
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1 A B VSS sky130_fd_pr__res_xhigh_po w=8 l=20
.ends odd
