*-------------------------------------------------------------------------------
* bowref_ref.spice  reference without its start-up block
*-------------------------------------------------------------------------------
.subckt bowref_ref VDD VSS VDDL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 C7 C6 C5 C4 C3 C2 C1 C0
+ RUN G GC ISU EN_B VREF TOUT RSTN_L
XCORE VDD VSS G GC TOPA TOPB XB VBE VREF QCE IBN ISU EN_B bowref_core
XAMP VDD VSS T TOPA G IBN EN_B bowref_amp
XTRIM XB TOPB T VREF QCE Q4 Q3 Q2 Q1 Q0 QB4 QB3 QB2 QB1 QB0 VDD VSS bowref_trim

* control logic
XLOG VDD VSS VDDL EN RUN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 H7 H6 H5 H4 H3 H2 H1 H0
+ Q4 Q3 Q2 Q1 Q0 QB4 QB3 QB2 QB1 QB0 S2 S1 S0 SB2 SB1 SB0 BEN EN_B RSTN_L bowref_logic5

* test-port level shifters
XLS7 VDD VDDL VSS C7 H7 HB7 bowref_ls
XLS6 VDD VDDL VSS C6 H6 HB6 bowref_ls
XLS5 VDD VDDL VSS C5 H5 HB5 bowref_ls
XLS4 VDD VDDL VSS C4 H4 HB4 bowref_ls
XLS3 VDD VDDL VSS C3 H3 HB3 bowref_ls
XLS2 VDD VDDL VSS C2 H2 HB2 bowref_ls
XLS1 VDD VDDL VSS C1 H1 HB1 bowref_ls
XLS0 VDD VDDL VSS C0 H0 HB0 bowref_ls

* test buffer
XTBUF VDD VSS VBE TOPA TOPB TOUT TOUT S2 S1 S0 SB2 SB1 SB0 BEN G GC bowref_tbuf
.ends bowref_ref
