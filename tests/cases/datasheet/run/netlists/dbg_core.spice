* dbg_core, extracted by Magic
.subckt dbg_core VDD VSS VREF GA GB A1 A2 B1 B2 CASP CASN
.ends
