* ready against vref, known shapes
* supply ramps to 1.2 V in 10 us, dips to 0.5 V from 100 to 121 us
vdd vdd 0 pwl(0 0 10u 1.2 100u 1.2 101u 0.5 120u 0.5 121u 1.2 200u 1.2)
* vref held until 20 us, within 1 % of 550 mV from 22 us; out from 100 to 124 us
vref vref 0 pwl(0 0 20u 0 22u 0.55 100u 0.55 101u 0.1 121u 0.1 124u 0.55 200u 0.55)
* good rises at 30 us, falls in the dip, rises again at 130 us
vgood good 0 pwl(0 0 30u 0 30.1u 1.2 99.8u 1.2 99.9u 0 130u 0 130.1u 1.2 200u 1.2)
* early rises at 21 us while vref is still on its way
vearly early 0 pwl(0 0 21u 0 21.1u 1.2 99.8u 1.2 99.9u 0 130u 0 130.1u 1.2 200u 1.2)
* stays follows the supply through the dip
vstays stays 0 pwl(0 0 30u 0 30.1u 1.2 100u 1.2 101u 0.5 120u 0.5 121u 1.2 200u 1.2)
* never stays low
vnever never 0 dc 0
* low sits above half the supply but below the floor near the start
vlow low 0 pwl(0 0 1u 0.09 2u 0 30u 0 30.1u 1.2 99.8u 1.2 99.9u 0 130u 0 130.1u 1.2 200u 1.2)
.tran 0.1u 200u
.end
