* The analog path of bowref for the small-signal benches (psrr, loop, noise).
* A DC operating point leaves latches undecided (level shifters), so these benches
* build the path from its blocks: core, amplifier, trim ladder at code 16, start-up
* and the test buffer (off: BEN = 0), with the 5 V logic replaced by its settled
* outputs (tap-tree gates and selects tied to VSS or VDD, so they follow VDD as the
* logic's outputs do). T is the ladder tap, TA the amplifier's INP: a deck joins them
* with a 0 V source, or breaks the loop there with an AC source (INP is a gate).
.subckt bowref_acpath VDD VSS VREF T TA EN_B
XCORE VDD VSS G GC TOPA TOPB XB VBE VREF QCE IBN ISU EN_B bowref_core
XAMP VDD VSS TA TOPA G IBN EN_B bowref_amp
* code 16 = 10000: T4 = 1, TB4 = 0; T3..T0 = 0, TB3..TB0 = 1
XTRIM XB TOPB T VREF QCE VDD VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VSS bowref_trim
XSU VDD VSS G GC ISU EN_B RUN bowref_startup
* test buffer off: S2..S0 = 0, SB2..SB0 = 1, BEN = 0
XTBUF VDD VSS VBE TOPA TOPB TOUT TOUT VSS VSS VSS VDD VDD VDD VSS bowref_tbuf
.ends bowref_acpath
