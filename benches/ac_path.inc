*-------------------------------------------------------------------------------
* ac_path.inc  analog path for the small-signal benches
*-------------------------------------------------------------------------------
* An operating point leaves the level shifters undecided, so the 5 V logic is
* replaced by its settled outputs, tied to VDD or VSS. A deck joins the tap T to the
* amplifier input TA and the amplifier's output GA to the mirror gates G, or breaks
* the loop at one of them.
.subckt bowref_acpath VDD VSS VREF T TA GA G EN_B
XCORE VDD VSS G GC TOPA TOPB XB VBE VREF QCE IBN ISU EN_B bowref_core
XAMP VDD VSS TA TOPA GA IBN EN_B bowref_amp
* trim code 16
XTRIM XB TOPB T VREF QCE VDD VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VSS bowref_trim
XSU VDD VSS G GC ISU EN_B RUN bowref_startup
* test buffer off
XTBUF VDD VSS VBE TOPA TOPB TOUT TOUT VSS VSS VSS VDD VDD VDD VSS G GC bowref_tbuf
.ends bowref_acpath
