* reference start-up shapes
* vref overshoots, rings and settles at 551 mV
vref vref 0 pwl(0 0 10u 0.6 12u 0.5 14u 0.57 16u 0.54 19u 0.56 21u 0.551 200u 0.551)
* stuck settles at 600 mV
vstuck stuck 0 pwl(0 0 10u 0.6 200u 0.6)
* glitch leaves the band inside the last 50 us
vglitch glitch 0 pwl(0 0 10u 0.551 170u 0.551 172u 0.57 174u 0.551 200u 0.551)
* step sits inside the band and steps up within the last 50 us
vstep step 0 pwl(0 0 10u 0.55 190u 0.55 191u 0.556 200u 0.556)
* early peaks at 590 mV first, then at 565 mV
vearly early 0 pwl(0 0 10u 0.59 12u 0.54 14u 0.565 16u 0.551 200u 0.551)
* late peaks at 565 mV first, then at 590 mV
vlate late 0 pwl(0 0 10u 0.565 12u 0.54 14u 0.59 16u 0.551 200u 0.551)
* flat never leaves the band
vflat flat 0 dc 0.55
.tran 0.1u 200u
.end
