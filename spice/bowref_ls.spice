*-------------------------------------------------------------------------------
* bowref_ls.spice  1.8 V to 5 V level shifter
*-------------------------------------------------------------------------------
* At ss_cold the 5 V NMOS pull-downs get only about 0.6 V of overdrive, so they are
* wide and short and the latch PMOS narrow and long (about 40:1 in W/L).
.subckt bowref_ls VDD VDDL VSS IN OUT OUTB

*---- input inverter, VDDL -----------------------------------------------------
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own VDDL well
XMNI INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---- pull-downs ---------------------------------------------------------------
XMN1 XB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 X INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

*---- latch --------------------------------------------------------------------
XMP1 XB X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1/40 of a pull-down
XMP2 X XB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

*---- power-up preference ------------------------------------------------------
* With VDDL absent both pull-downs are off. XCXB lifts XB with VDD and XCX holds X
* down, so OUT powers up low.
XCXB XB VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, 10x node capacitance
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ balances XCXB

*---- output buffers -----------------------------------------------------------
XMPO OUT XB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNO OUT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOB OUTB X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNOB OUTB X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bowref_ls
