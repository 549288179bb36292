| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Box-method TC of VREF over -40 to 125 C at 1.2 V | at most 25 | 18.659 | ppm/C | fast_hot vdd=1.2 | 8.9106 | 18.659 | met on the schematic |
| VREF at 27 C, 550 mV within 3 % | at least 533.5, at most 566.5 | 551.79 | mV | slow_cold temp=27 | 549.75 | 551.79 | met on the schematic |
| Mismatch sigma of VREF over its mean at 27 C, fixed seeds | at most 0.03 | 0.022143 | ratio | typ temp=27, sigma/mean of 50 samples | 0.022143 | 0.022143 | met on the schematic |
| VREF change over a supply of 1.08 to 1.32 V, at -40 and at 125 C | at most 3 | 483.01 | mV | fast_hot temp=-40 | 0.0784 | 483.01 | missed on the schematic |
| Supply rejection at 10 kHz at 1.08 V | at least 35 | 41.843 | dB | typ vdd=1.08 | 41.843 | 46.44 | met on the schematic |
| Supply current at 1.2 V and 27 C | at most 60 | 47.74 | uA | typ temp=27 vdd=1.2 | 47.74 | 47.74 | met on the schematic |
| Settling of VREF to within 1 % after a 10 us supply ramp to 1.08 V, from the ramp's start | at most 50 | 155.15 | us | slow_cold tramp=1e-05 vdd=1.08 | 80.287 | 155.15 | missed on the schematic |
| Settling of VREF to within 1 % after a 1 ms supply ramp to 1.08 V, from the ramp's start | at most 1050 | 1086 | us | slow_cold tramp=0.001 vdd=1.08 | 783.07 | 1086 | missed on the schematic |
| VREF after a 10 us supply ramp, whole circuit, typical corner | at least 528, at most 572 | 549.75 | mV | typ tramp=1e-05 | 549.75 | 549.75 | met on the schematic |
| VREF after a 10 us supply ramp to the corner's supply, whole circuit | at least 528, at most 572 | 551.47 | mV | slow_cold tramp=1e-05 | 549.75 | 551.47 | met on the schematic |
| Phase margin of core A's loop, 2 pF on VREF | at least 45 | 49.637 | deg | slow_cold | 49.637 | 51.587 | met on the schematic |
| Phase margin of core B's loop, 2 pF on VREF | at least 45 | 48.158 | deg | slow_cold | 48.158 | 52.041 | met on the schematic |
| Largest gap between the model's VREF(T) and the transistors' over -40 to 125 C at 1.2 V | at most 3 |  | mV |  |  |  | not measured |
| Box-method TC at the typical corner | at most 12 | 13.503 | ppm/C | typ vdd=1.2 | 13.503 | 13.503 | missed on the schematic (stretch) |
| Output noise from 10 Hz to 100 kHz, from .noise | at most 400 | 1269.4 | uVrms | fast_hot | 1161.3 | 1269.4 | missed on the schematic (stretch) |
| Box-method TC at the typical corner, with both cores' bows cancelled at VREF | at most 5 |  | ppm/C |  |  |  | not measured |
| VREF's bow after its best straight line over -40 to 125 C at the typical corner | at most 0.2 |  | mV |  |  |  | not measured |
| Highest VREF during and after a 10 us supply ramp to 1.08 V | at most 572 | 555 | mV | slow_cold tramp=1e-05 vdd=1.08 | 549 | 555 | met on the schematic |
| Highest VREF during and after a 1 ms supply ramp to 1.08 V | at most 572 | 555 | mV | slow_cold tramp=0.001 vdd=1.08 | 549 | 555 | met on the schematic |
| Highest VREF over a 10 us ramp and a dip to 0.5 V for 20 us with 1 us edges | at most 572 | 555 | mV | slow_cold | 549 | 555 | met on the schematic |
| READY high for good after a 10 us supply ramp to 1.08 V, from the ramp's start | at most 50 | 43.4 | us | slow_cold tramp=1e-05 vdd=1.08 | 37.7 | 43.4 | met on the schematic |
| Times READY is high while VREF is more than 1 % from its final value, 10 us ramp | at most 0 | 0 | count | typ tramp=1e-05 vdd=1.08 | 0 | 0 | met on the schematic |
| Times READY is high while VREF is more than 1 % from its final value, 1 ms ramp | at most 0 | 0 | count | typ tramp=0.001 vdd=1.08 | 0 | 0 | met on the schematic |
| Times READY is high while VREF is more than 1 % from its final value, dip to 0.5 V | at most 0 | 0 | count | typ | 0 | 0 | met on the schematic |
