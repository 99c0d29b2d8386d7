*-------------------------------------------------------------------------------
* bowref_analog.spice  reference with start-up, less the test port
*-------------------------------------------------------------------------------
* Include bowref_ref.spice ahead of this file.
.subckt bowref_analog VDD VSS VDDL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 C7 C6 C5 C4 C3 C2 C1 C0
+ VREF TOUT RSTN_L
XREF VDD VSS VDDL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 C7 C6 C5 C4 C3 C2 C1 C0
+ RUN G GC ISU EN_B VREF TOUT RSTN_L bowref_ref
XSU VDD VSS G GC ISU EN_B RUN bowref_startup
.ends bowref_analog
