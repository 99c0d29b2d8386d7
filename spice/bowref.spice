*-------------------------------------------------------------------------------
* bowref.spice  bowref macro: analog part and serial test port
*-------------------------------------------------------------------------------
* The test port is its RTL (rtl/bowref_tport.sv) in Icarus through d_cosim. A deck
* compiles it to bowref_tport.vvp in its working folder before the transient, with
* a default timescale: a module without one runs in whole seconds under d_cosim and
* never advances. Icarus starts once a run, so a deck holds one transient.
* Decks include bowref_ref.spice, bowref_analog.spice and the kit's
* sky130_fd_sc_hd SPICE library ahead of this file.
.subckt bowref VDD VSS VDDL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TCK TDI TLAT VREF TOUT

XA    VDD VSS VDDL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 C7 C6 C5 C4 C3 C2 C1 C0
+     VREF TOUT RSTN_L bowref_analog

*---- port inputs, VDDL -----------------------------------------------------------
* RSTN_L enters through an inverter and is inverted back at the register, so with
* VDDL absent the register reads its reset released, and VDDL coming up with RSTN_L
* low is a falling edge: the RTL clears on that edge, where the cells clear on the
* level, and would otherwise hold X from time 0.
XITCK  TCK    VSS VSS VDDL VDDL tck_b    sky130_fd_sc_hd__clkbuf_1
XITDI  TDI    VSS VSS VDDL VDDL tdi_b    sky130_fd_sc_hd__buf_1
XITLAT TLAT   VSS VSS VDDL VDDL tlat_b   sky130_fd_sc_hd__clkbuf_1
XIRST  RSTN_L VSS VSS VDDL VDDL rstn_i   sky130_fd_sc_hd__inv_1

ABIN  [tck_b tdi_b tlat_b rstn_i] [tck_d tdi_d tlat_d rstn_id] bowref_tport_in
.model bowref_tport_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n

*---- register ---------------------------------------------------------------------
ATPORT [tck_d tdi_d tlat_d ~rstn_id] [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] bowref_tport_rtl
.model bowref_tport_rtl d_cosim simulation="ivlng" sim_args=["bowref_tport.vvp"]

*---- port outputs, VDDL -----------------------------------------------------------
ABOUT [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [c7_e c6_e c5_e c4_e c3_e c2_e c1_e c0_e]
+     bowref_tport_out
.model bowref_tport_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n

XOC7  c7_e VSS VSS VDDL VDDL C7 sky130_fd_sc_hd__buf_2
XOC6  c6_e VSS VSS VDDL VDDL C6 sky130_fd_sc_hd__buf_2
XOC5  c5_e VSS VSS VDDL VDDL C5 sky130_fd_sc_hd__buf_2
XOC4  c4_e VSS VSS VDDL VDDL C4 sky130_fd_sc_hd__buf_2
XOC3  c3_e VSS VSS VDDL VDDL C3 sky130_fd_sc_hd__buf_2
XOC2  c2_e VSS VSS VDDL VDDL C2 sky130_fd_sc_hd__buf_2
XOC1  c1_e VSS VSS VDDL VDDL C1 sky130_fd_sc_hd__buf_2
XOC0  c0_e VSS VSS VDDL VDDL C0 sky130_fd_sc_hd__buf_2

.ends bowref
