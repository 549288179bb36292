* rppd pieces with a known R(T): 3 uA through each, tc1 170 ppm/K and tc2 0.4 ppm/K2 about 27 C
bunit unit 0 v = 3u * 51500 * (1 + 170e-6 * (temper - 27) + 0.4e-6 * (temper - 27)^2)
br0a r0a 0 v = 3u * 43200 * (1 + 170e-6 * (temper - 27) + 0.4e-6 * (temper - 27)^2)
br0b r0b 0 v = 3u * 46000 * (1 + 170e-6 * (temper - 27) + 0.4e-6 * (temper - 27)^2)
btail tail 0 v = 3u * 7800 * (1 - 120e-6 * (temper - 27) + 0.4e-6 * (temper - 27)^2)
.dc temp -40 125 5
.end
