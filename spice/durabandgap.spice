* durabandgap top level

.subckt durabandgap VDD VSS VREF READY
xcore VDD VSS VREF GA GB A1 A2 B1 B2 CASP dbg_core
xampa VDD VSS A2 A1 GA IBA dbg_amp
xampb VDD VSS B2 B1 GB IBB dbg_amp
xkicka VDD VSS GA GA dbg_startup
xkickb VDD VSS GB GB dbg_startup
xbias VDD VSS GA CASP CASN IBA IBB dbg_bias
xready VDD VSS VREF READY GB A1 A2 B1 B2 dbg_ready
.ends
