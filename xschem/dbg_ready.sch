v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -80 -260 -80 -290 {lab=VDD}
N -80 260 -80 290 {lab=VSS}
N -80 -290 -80 -360 {lab=VDD}
N -80 290 -80 360 {lab=VSS}
N -120 -260 -160 -260 {lab=VSS}
N -80 -230 -80 0 {lab=nb}
N -80 0 -80 200 {lab=nb}
N -80 200 -80 230 {lab=nb}
N -120 260 -120 200 {lab=nb}
N -120 200 -80 200 {lab=nb}
N 140 -260 140 -290 {lab=VDD}
N 140 -290 140 -360 {lab=VDD}
N 340 -260 340 -290 {lab=VDD}
N 340 -290 340 -360 {lab=VDD}
N 600 -260 600 -290 {lab=VDD}
N 600 -290 600 -360 {lab=VDD}
N 780 -260 780 -290 {lab=VDD}
N 780 -290 780 -360 {lab=VDD}
N 140 260 140 290 {lab=VSS}
N 140 290 140 360 {lab=VSS}
N 780 260 780 290 {lab=VSS}
N 780 290 780 360 {lab=VSS}
N 470 140 470 170 {lab=VSS}
N 470 170 470 360 {lab=VSS}
N 180 -260 260 -260 {lab=da1}
N 260 -260 300 -260 {lab=da1}
N 260 -260 260 -200 {lab=da1}
N 260 -200 340 -200 {lab=da1}
N 340 -230 340 -200 {lab=da1}
N 340 -200 340 -180 {lab=da1}
N 340 -180 340 -70 {lab=da1}
N 640 -260 690 -260 {lab=da2}
N 690 -260 740 -260 {lab=da2}
N 690 -260 690 -200 {lab=da2}
N 690 -200 600 -200 {lab=da2}
N 600 -230 600 -200 {lab=da2}
N 600 -200 600 -180 {lab=da2}
N 600 -180 600 -70 {lab=da2}
N 340 -40 420 -40 {lab=VSS}
N 600 -40 520 -40 {lab=VSS}
N 260 -40 300 -40 {lab=A1}
N 680 -40 640 -40 {lab=A2}
N 340 -10 340 60 {lab=ta}
N 340 60 420 60 {lab=ta}
N 420 60 470 60 {lab=ta}
N 470 60 600 60 {lab=ta}
N 600 60 600 -10 {lab=ta}
N 470 110 470 60 {lab=ta}
N 430 140 390 140 {lab=nb}
N 140 -230 140 20 {lab=ka1}
N 140 20 140 230 {lab=ka1}
N 780 -230 780 20 {lab=ka2}
N 780 20 780 230 {lab=ka2}
N 180 260 220 260 {lab=nb}
N 740 260 700 260 {lab=nb}
N 970 -260 970 -290 {lab=VDD}
N 970 -290 970 -360 {lab=VDD}
N 1170 -260 1170 -290 {lab=VDD}
N 1170 -290 1170 -360 {lab=VDD}
N 1430 -260 1430 -290 {lab=VDD}
N 1430 -290 1430 -360 {lab=VDD}
N 1610 -260 1610 -290 {lab=VDD}
N 1610 -290 1610 -360 {lab=VDD}
N 970 260 970 290 {lab=VSS}
N 970 290 970 360 {lab=VSS}
N 1610 260 1610 290 {lab=VSS}
N 1610 290 1610 360 {lab=VSS}
N 1300 140 1300 170 {lab=VSS}
N 1300 170 1300 360 {lab=VSS}
N 1010 -260 1090 -260 {lab=db1}
N 1090 -260 1130 -260 {lab=db1}
N 1090 -260 1090 -200 {lab=db1}
N 1090 -200 1170 -200 {lab=db1}
N 1170 -230 1170 -200 {lab=db1}
N 1170 -200 1170 -180 {lab=db1}
N 1170 -180 1170 -70 {lab=db1}
N 1470 -260 1520 -260 {lab=db2}
N 1520 -260 1570 -260 {lab=db2}
N 1520 -260 1520 -200 {lab=db2}
N 1520 -200 1430 -200 {lab=db2}
N 1430 -230 1430 -200 {lab=db2}
N 1430 -200 1430 -180 {lab=db2}
N 1430 -180 1430 -70 {lab=db2}
N 1170 -40 1250 -40 {lab=VSS}
N 1430 -40 1350 -40 {lab=VSS}
N 1090 -40 1130 -40 {lab=B1}
N 1510 -40 1470 -40 {lab=B2}
N 1170 -10 1170 60 {lab=tb}
N 1170 60 1250 60 {lab=tb}
N 1250 60 1300 60 {lab=tb}
N 1300 60 1430 60 {lab=tb}
N 1430 60 1430 -10 {lab=tb}
N 1300 110 1300 60 {lab=tb}
N 1260 140 1220 140 {lab=nb}
N 970 -230 970 20 {lab=kb1}
N 970 20 970 230 {lab=kb1}
N 1610 -230 1610 20 {lab=kb2}
N 1610 20 1610 230 {lab=kb2}
N 1010 260 1050 260 {lab=nb}
N 1570 260 1530 260 {lab=nb}
N 1840 -260 1840 -290 {lab=VDD}
N 1840 -290 1840 -360 {lab=VDD}
N 1760 -260 1800 -260 {lab=GB}
N 1840 -230 1840 -190 {lab=p}
N 1840 -190 1840 -180 {lab=p}
N 1840 -120 1840 -90 {lab=#net1}
N 1840 -30 1840 0 {lab=pl}
N 1840 0 1840 90 {lab=pl}
N 1840 150 1840 360 {lab=VSS}
N 2040 -260 2040 -290 {lab=VDD}
N 2040 -290 2040 -360 {lab=VDD}
N 1840 0 1900 0 {lab=pl}
N 1900 0 1940 0 {lab=pl}
N 1940 0 1940 -260 {lab=pl}
N 1940 -260 2000 -260 {lab=pl}
N 2040 260 2040 290 {lab=VSS}
N 2040 290 2040 360 {lab=VSS}
N 2040 -230 2040 20 {lab=su}
N 2040 20 2040 230 {lab=su}
N 2240 -260 2240 -290 {lab=VDD}
N 2240 -290 2240 -360 {lab=VDD}
N 2200 -260 2180 -260 {lab=GB}
N 2240 260 2240 290 {lab=VSS}
N 2240 290 2240 360 {lab=VSS}
N 2240 -230 2240 60 {lab=nq}
N 2240 60 2240 200 {lab=nq}
N 2240 200 2240 230 {lab=nq}
N 2080 260 2140 260 {lab=nq}
N 2140 260 2200 260 {lab=nq}
N 2140 260 2140 200 {lab=nq}
N 2140 200 2240 200 {lab=nq}
N 2440 -260 2440 -290 {lab=VDD}
N 2440 -290 2440 -360 {lab=VDD}
N 2400 -260 2380 -260 {lab=GB}
N 2440 260 2440 290 {lab=VSS}
N 2440 290 2440 360 {lab=VSS}
N 2400 260 2380 260 {lab=p}
N 2440 -230 2440 -120 {lab=y}
N 2440 -120 2440 0 {lab=y}
N 2440 0 2440 230 {lab=y}
N 2620 -60 2620 -90 {lab=VDD}
N 2620 60 2620 90 {lab=VSS}
N 2620 -90 2620 -360 {lab=VDD}
N 2620 90 2620 360 {lab=VSS}
N 2620 -30 2620 0 {lab=pe}
N 2620 0 2620 30 {lab=pe}
N 2580 -60 2560 -60 {lab=y}
N 2560 -60 2560 0 {lab=y}
N 2560 0 2560 60 {lab=y}
N 2560 60 2580 60 {lab=y}
N 2620 0 2680 0 {lab=pe}
N 2440 0 2560 0 {lab=y}
N 2840 -260 2840 -290 {lab=VDD}
N 2840 -290 2840 -360 {lab=VDD}
N 2840 260 2840 290 {lab=VSS}
N 2840 290 2840 360 {lab=VSS}
N 2800 260 2780 260 {lab=nb}
N 3240 290 3240 360 {lab=VSS}
N 2840 -230 2840 -200 {lab=g}
N 2840 -200 2840 40 {lab=g}
N 2840 40 2840 160 {lab=g}
N 2840 160 2840 230 {lab=g}
N 2840 -200 2880 -200 {lab=g}
N 2880 -200 2880 -260 {lab=g}
N 2840 160 3240 160 {lab=g}
N 3240 160 3240 230 {lab=g}
N 3420 -260 3420 -290 {lab=VDD}
N 3420 -290 3420 -360 {lab=VDD}
N 2880 -260 3380 -260 {lab=g}
N 3420 260 3420 290 {lab=VSS}
N 3420 290 3420 360 {lab=VSS}
N 3420 -230 3420 40 {lab=kn}
N 3420 40 3420 200 {lab=kn}
N 3420 200 3420 230 {lab=kn}
N 3600 260 3600 290 {lab=VSS}
N 3600 290 3600 360 {lab=VSS}
N 3460 260 3500 260 {lab=kn}
N 3500 260 3560 260 {lab=kn}
N 3500 260 3500 200 {lab=kn}
N 3500 200 3420 200 {lab=kn}
N 3600 -260 3600 -290 {lab=VDD}
N 3600 -290 3600 -360 {lab=VDD}
N 3560 -260 3540 -260 {lab=VSS}
N 3600 -230 3600 -120 {lab=x}
N 3600 -120 3600 0 {lab=x}
N 3600 0 3600 230 {lab=x}
N 3740 -60 3740 -90 {lab=VDD}
N 3740 60 3740 90 {lab=VSS}
N 3740 -90 3740 -360 {lab=VDD}
N 3740 90 3740 360 {lab=VSS}
N 3740 -30 3740 0 {lab=xb}
N 3740 0 3740 30 {lab=xb}
N 3700 -60 3680 -60 {lab=x}
N 3680 -60 3680 0 {lab=x}
N 3680 0 3680 60 {lab=x}
N 3680 60 3700 60 {lab=x}
N 3600 0 3680 0 {lab=x}
N 3900 -60 3900 -90 {lab=VDD}
N 3900 60 3900 90 {lab=VSS}
N 3900 -90 3900 -360 {lab=VDD}
N 3900 90 3900 360 {lab=VSS}
N 3900 -30 3900 0 {lab=xd}
N 3900 0 3900 30 {lab=xd}
N 3860 -60 3840 -60 {lab=xb}
N 3840 -60 3840 0 {lab=xb}
N 3840 0 3840 60 {lab=xb}
N 3840 60 3860 60 {lab=xb}
N 3900 0 3960 0 {lab=xd}
N 3740 0 3800 0 {lab=xb}
N 3800 0 3840 0 {lab=xb}
N 4160 -60 4160 -90 {lab=VDD}
N 4160 60 4160 90 {lab=VSS}
N 4160 -90 4160 -360 {lab=VDD}
N 4160 90 4160 360 {lab=VSS}
N 4160 -30 4160 0 {lab=xe}
N 4160 0 4160 30 {lab=xe}
N 4120 -60 4100 -60 {lab=xb}
N 4100 -60 4100 0 {lab=xb}
N 4100 0 4100 60 {lab=xb}
N 4100 60 4120 60 {lab=xb}
N 4100 0 4060 0 {lab=xb}
N 4160 0 4220 0 {lab=xe}
N 40 990 40 960 {lab=VDD}
N 40 1110 40 1140 {lab=VSS}
N 40 960 40 600 {lab=VDD}
N 40 1140 40 1500 {lab=VSS}
N 40 1020 40 1050 {lab=ka1b}
N 40 1050 40 1080 {lab=ka1b}
N 0 990 -20 990 {lab=ka1}
N -20 990 -20 1050 {lab=ka1}
N -20 1050 -20 1110 {lab=ka1}
N -20 1110 0 1110 {lab=ka1}
N -20 1050 -60 1050 {lab=ka1}
N 40 1050 100 1050 {lab=ka1b}
N 300 990 300 960 {lab=VDD}
N 300 1110 300 1140 {lab=VSS}
N 300 960 300 600 {lab=VDD}
N 300 1140 300 1500 {lab=VSS}
N 300 1020 300 1050 {lab=ka2b}
N 300 1050 300 1080 {lab=ka2b}
N 260 990 240 990 {lab=ka2}
N 240 990 240 1050 {lab=ka2}
N 240 1050 240 1110 {lab=ka2}
N 240 1110 260 1110 {lab=ka2}
N 240 1050 200 1050 {lab=ka2}
N 300 1050 360 1050 {lab=ka2b}
N 560 990 560 960 {lab=VDD}
N 560 1110 560 1140 {lab=VSS}
N 560 960 560 600 {lab=VDD}
N 560 1140 560 1500 {lab=VSS}
N 560 1020 560 1050 {lab=kb1b}
N 560 1050 560 1080 {lab=kb1b}
N 520 990 500 990 {lab=kb1}
N 500 990 500 1050 {lab=kb1}
N 500 1050 500 1110 {lab=kb1}
N 500 1110 520 1110 {lab=kb1}
N 500 1050 460 1050 {lab=kb1}
N 560 1050 620 1050 {lab=kb1b}
N 820 990 820 960 {lab=VDD}
N 820 1110 820 1140 {lab=VSS}
N 820 960 820 600 {lab=VDD}
N 820 1140 820 1500 {lab=VSS}
N 820 1020 820 1050 {lab=kb2b}
N 820 1050 820 1080 {lab=kb2b}
N 780 990 760 990 {lab=kb2}
N 760 990 760 1050 {lab=kb2}
N 760 1050 760 1110 {lab=kb2}
N 760 1110 780 1110 {lab=kb2}
N 760 1050 720 1050 {lab=kb2}
N 820 1050 880 1050 {lab=kb2b}
N 1080 990 1080 960 {lab=VDD}
N 1080 1110 1080 1140 {lab=VSS}
N 1080 960 1080 600 {lab=VDD}
N 1080 1140 1080 1500 {lab=VSS}
N 1080 1020 1080 1050 {lab=sub}
N 1080 1050 1080 1080 {lab=sub}
N 1040 990 1020 990 {lab=su}
N 1020 990 1020 1050 {lab=su}
N 1020 1050 1020 1110 {lab=su}
N 1020 1110 1040 1110 {lab=su}
N 1020 1050 980 1050 {lab=su}
N 1080 1050 1140 1050 {lab=sub}
N 1340 990 1340 960 {lab=VDD}
N 1340 1110 1340 1140 {lab=VSS}
N 1340 960 1340 600 {lab=VDD}
N 1340 1140 1340 1500 {lab=VSS}
N 1340 1020 1340 1050 {lab=peb}
N 1340 1050 1340 1080 {lab=peb}
N 1300 990 1280 990 {lab=pe}
N 1280 990 1280 1050 {lab=pe}
N 1280 1050 1280 1110 {lab=pe}
N 1280 1110 1300 1110 {lab=pe}
N 1280 1050 1240 1050 {lab=pe}
N 1340 1050 1400 1050 {lab=peb}
N 1620 680 1620 650 {lab=VDD}
N 1620 650 1620 600 {lab=VDD}
N 1580 680 1560 680 {lab=VSS}
N 1620 710 1620 1330 {lab=ok}
N 1620 1400 1620 1430 {lab=VSS}
N 1620 1430 1620 1500 {lab=VSS}
N 1620 1370 1620 1330 {lab=ok}
N 1580 1400 1570 1400 {lab=ka1b}
N 1790 1400 1790 1430 {lab=VSS}
N 1790 1430 1790 1500 {lab=VSS}
N 1790 1370 1790 1330 {lab=ok}
N 1750 1400 1740 1400 {lab=ka2b}
N 1960 1400 1960 1430 {lab=VSS}
N 1960 1430 1960 1500 {lab=VSS}
N 1960 1370 1960 1330 {lab=ok}
N 1920 1400 1910 1400 {lab=kb1b}
N 2130 1400 2130 1430 {lab=VSS}
N 2130 1430 2130 1500 {lab=VSS}
N 2130 1370 2130 1330 {lab=ok}
N 2090 1400 2080 1400 {lab=kb2b}
N 2300 1400 2300 1430 {lab=VSS}
N 2300 1430 2300 1500 {lab=VSS}
N 2300 1370 2300 1330 {lab=ok}
N 2260 1400 2250 1400 {lab=sub}
N 2470 1400 2470 1430 {lab=VSS}
N 2470 1430 2470 1500 {lab=VSS}
N 2470 1370 2470 1330 {lab=ok}
N 2430 1400 2420 1400 {lab=peb}
N 2640 1400 2640 1430 {lab=VSS}
N 2640 1430 2640 1500 {lab=VSS}
N 2640 1370 2640 1330 {lab=ok}
N 2600 1400 2590 1400 {lab=xe}
N 1620 1330 1705 1330 {lab=ok}
N 1705 1330 1790 1330 {lab=ok}
N 1790 1330 1960 1330 {lab=ok}
N 1960 1330 2130 1330 {lab=ok}
N 2130 1330 2300 1330 {lab=ok}
N 2300 1330 2470 1330 {lab=ok}
N 2470 1330 2640 1330 {lab=ok}
N 2640 1330 2720 1330 {lab=ok}
N 2720 1330 2720 1050 {lab=ok}
N 2840 990 2840 960 {lab=VDD}
N 2840 1110 2840 1140 {lab=VSS}
N 2840 960 2840 600 {lab=VDD}
N 2840 1140 2840 1500 {lab=VSS}
N 2840 1020 2840 1050 {lab=nokb}
N 2840 1050 2840 1080 {lab=nokb}
N 2800 990 2780 990 {lab=ok}
N 2780 990 2780 1050 {lab=ok}
N 2780 1050 2780 1110 {lab=ok}
N 2780 1110 2800 1110 {lab=ok}
N 2840 1050 2900 1050 {lab=nokb}
N 2720 1050 2780 1050 {lab=ok}
N 3140 1430 3140 1500 {lab=VSS}
N 3320 680 3320 650 {lab=VDD}
N 3320 650 3320 600 {lab=VDD}
N 3280 680 3260 680 {lab=GB}
N 3320 1400 3320 1430 {lab=VSS}
N 3320 1430 3320 1500 {lab=VSS}
N 3280 1400 3270 1400 {lab=nokb}
N 3320 710 3320 850 {lab=t1}
N 3320 850 3320 1050 {lab=t1}
N 3320 1050 3320 1300 {lab=t1}
N 3320 1300 3320 1370 {lab=t1}
N 3320 1300 3140 1300 {lab=t1}
N 3140 1300 3140 1370 {lab=t1}
N 3560 990 3560 960 {lab=VDD}
N 3560 1110 3560 1140 {lab=VSS}
N 3560 960 3560 600 {lab=VDD}
N 3560 1140 3560 1500 {lab=VSS}
N 3560 1020 3560 1050 {lab=hold}
N 3560 1050 3560 1080 {lab=hold}
N 3520 990 3500 990 {lab=t1}
N 3500 990 3500 1050 {lab=t1}
N 3500 1050 3500 1110 {lab=t1}
N 3500 1110 3520 1110 {lab=t1}
N 3320 1050 3500 1050 {lab=t1}
N 3760 1250 3760 1280 {lab=VSS}
N 3760 1280 3760 1500 {lab=VSS}
N 3560 1050 3620 1050 {lab=hold}
N 3620 1050 3660 1050 {lab=hold}
N 3660 1050 3660 1250 {lab=hold}
N 3660 1250 3720 1250 {lab=hold}
N 3760 1220 3760 1160 {lab=VREF}
N 3760 1160 3820 1160 {lab=VREF}
N 160 2390 160 2460 {lab=VSS}
N 340 1820 340 1790 {lab=VDD}
N 340 1790 340 1740 {lab=VDD}
N 300 1820 280 1820 {lab=GB}
N 340 2360 340 2390 {lab=VSS}
N 340 2390 340 2460 {lab=VSS}
N 300 2360 290 2360 {lab=hold}
N 340 1850 340 1990 {lab=t2}
N 340 1990 340 2100 {lab=t2}
N 340 2100 340 2260 {lab=t2}
N 340 2260 340 2330 {lab=t2}
N 340 2260 160 2260 {lab=t2}
N 160 2260 160 2330 {lab=t2}
N 580 2040 580 2010 {lab=VDD}
N 580 2160 580 2190 {lab=VSS}
N 580 2010 580 1740 {lab=VDD}
N 580 2190 580 2460 {lab=VSS}
N 580 2070 580 2100 {lab=rn}
N 580 2100 580 2130 {lab=rn}
N 540 2040 520 2040 {lab=t2}
N 520 2040 520 2100 {lab=t2}
N 520 2100 520 2160 {lab=t2}
N 520 2160 540 2160 {lab=t2}
N 340 2100 520 2100 {lab=t2}
N 580 2100 640 2100 {lab=rn}
N 840 1820 840 1790 {lab=VDD}
N 840 1790 840 1740 {lab=VDD}
N 800 1820 780 1820 {lab=VSS}
N 840 1850 840 2290 {lab=rw}
N 840 2360 840 2390 {lab=VSS}
N 840 2390 840 2460 {lab=VSS}
N 840 2330 840 2290 {lab=rw}
N 800 2360 790 2360 {lab=rn}
N 1010 2360 1010 2390 {lab=VSS}
N 1010 2390 1010 2460 {lab=VSS}
N 1010 2330 1010 2290 {lab=rw}
N 970 2360 960 2360 {lab=xd}
N 1180 2360 1180 2390 {lab=VSS}
N 1180 2390 1180 2460 {lab=VSS}
N 1180 2330 1180 2290 {lab=rw}
N 1140 2360 1130 2360 {lab=nokb}
N 840 2290 925 2290 {lab=rw}
N 925 2290 1010 2290 {lab=rw}
N 1010 2290 1180 2290 {lab=rw}
N 1180 2290 1260 2290 {lab=rw}
N 1260 2290 1260 2100 {lab=rw}
N 1380 2040 1380 2010 {lab=VDD}
N 1380 2160 1380 2190 {lab=VSS}
N 1380 2010 1380 1740 {lab=VDD}
N 1380 2190 1380 2460 {lab=VSS}
N 1380 2070 1380 2100 {lab=rwb}
N 1380 2100 1380 2130 {lab=rwb}
N 1340 2040 1320 2040 {lab=rw}
N 1320 2040 1320 2100 {lab=rw}
N 1320 2100 1320 2160 {lab=rw}
N 1320 2160 1340 2160 {lab=rw}
N 1260 2100 1320 2100 {lab=rw}
N 1580 2040 1580 2010 {lab=VDD}
N 1580 2160 1580 2190 {lab=VSS}
N 1580 2010 1580 1740 {lab=VDD}
N 1580 2190 1580 2460 {lab=VSS}
N 1580 2070 1580 2100 {lab=READY}
N 1580 2100 1580 2130 {lab=READY}
N 1540 2040 1520 2040 {lab=rwb}
N 1520 2040 1520 2100 {lab=rwb}
N 1520 2100 1520 2160 {lab=rwb}
N 1520 2160 1540 2160 {lab=rwb}
N 1380 2100 1420 2100 {lab=rwb}
N 1420 2100 1520 2100 {lab=rwb}
N 1780 2360 1780 2390 {lab=VSS}
N 1780 2390 1780 2460 {lab=VSS}
N 1740 2360 1730 2360 {lab=xd}
N 1580 2100 1780 2100 {lab=READY}
N 1780 2100 1840 2100 {lab=READY}
N 1780 2100 1780 2330 {lab=READY}
N 2340 2070 2340 1740 {lab=VDD}
N 2340 2130 2340 2460 {lab=VSS}
N 2640 2330 2640 2300 {lab=nb}
N 2640 2390 2640 2460 {lab=VSS}
N 2730 2330 2730 2300 {lab=ta}
N 2730 2390 2730 2460 {lab=VSS}
N 2820 2330 2820 2300 {lab=tb}
N 2820 2390 2820 2460 {lab=VSS}
N 2910 2330 2910 2300 {lab=da1}
N 2910 2390 2910 2460 {lab=VSS}
N 3000 2330 3000 2300 {lab=da2}
N 3000 2390 3000 2460 {lab=VSS}
N 3090 2330 3090 2300 {lab=db1}
N 3090 2390 3090 2460 {lab=VSS}
N 3180 2330 3180 2300 {lab=db2}
N 3180 2390 3180 2460 {lab=VSS}
N 3270 2330 3270 2300 {lab=ka1}
N 3270 2390 3270 2460 {lab=VSS}
N 3360 2330 3360 2300 {lab=ka2}
N 3360 2390 3360 2460 {lab=VSS}
N 3450 2330 3450 2300 {lab=kb1}
N 3450 2390 3450 2460 {lab=VSS}
N 3540 2330 3540 2300 {lab=kb2}
N 3540 2390 3540 2460 {lab=VSS}
N 3630 2330 3630 2300 {lab=p}
N 3630 2390 3630 2460 {lab=VSS}
N 3720 2330 3720 2300 {lab=pl}
N 3720 2390 3720 2460 {lab=VSS}
N 3810 2330 3810 2300 {lab=su}
N 3810 2390 3810 2460 {lab=VSS}
N 3900 2330 3900 2300 {lab=nq}
N 3900 2390 3900 2460 {lab=VSS}
N 3990 2330 3990 2300 {lab=y}
N 3990 2390 3990 2460 {lab=VSS}
N 4080 2330 4080 2300 {lab=g}
N 4080 2390 4080 2460 {lab=VSS}
N 4170 2330 4170 2300 {lab=kn}
N 4170 2390 4170 2460 {lab=VSS}
N 4260 2330 4260 2300 {lab=ok}
N 4260 2390 4260 2460 {lab=VSS}
N 4350 2330 4350 2300 {lab=rw}
N 4350 2390 4350 2460 {lab=VSS}
N 4440 2330 4440 2300 {lab=nokb}
N 4440 2390 4440 2460 {lab=VSS}
N 4530 2330 4530 2300 {lab=hold}
N 4530 2390 4530 2460 {lab=VSS}
N 4620 2330 4620 2300 {lab=rn}
N 4620 2390 4620 2460 {lab=VSS}
N -180 1740 340 1740 {lab=VDD}
N 340 1740 580 1740 {lab=VDD}
N 580 1740 840 1740 {lab=VDD}
N 840 1740 1380 1740 {lab=VDD}
N 1380 1740 1580 1740 {lab=VDD}
N 1580 1740 2340 1740 {lab=VDD}
N 2340 1740 4710 1740 {lab=VDD}
N -180 2460 160 2460 {lab=VSS}
N 160 2460 340 2460 {lab=VSS}
N 340 2460 580 2460 {lab=VSS}
N 580 2460 840 2460 {lab=VSS}
N 840 2460 1010 2460 {lab=VSS}
N 1010 2460 1180 2460 {lab=VSS}
N 1180 2460 1380 2460 {lab=VSS}
N 1380 2460 1580 2460 {lab=VSS}
N 1580 2460 1780 2460 {lab=VSS}
N 1780 2460 2340 2460 {lab=VSS}
N 2340 2460 2640 2460 {lab=VSS}
N 2640 2460 2730 2460 {lab=VSS}
N 2730 2460 2820 2460 {lab=VSS}
N 2820 2460 2910 2460 {lab=VSS}
N 2910 2460 3000 2460 {lab=VSS}
N 3000 2460 3090 2460 {lab=VSS}
N 3090 2460 3180 2460 {lab=VSS}
N 3180 2460 3270 2460 {lab=VSS}
N 3270 2460 3360 2460 {lab=VSS}
N 3360 2460 3450 2460 {lab=VSS}
N 3450 2460 3540 2460 {lab=VSS}
N 3540 2460 3630 2460 {lab=VSS}
N 3630 2460 3720 2460 {lab=VSS}
N 3720 2460 3810 2460 {lab=VSS}
N 3810 2460 3900 2460 {lab=VSS}
N 3900 2460 3990 2460 {lab=VSS}
N 3990 2460 4080 2460 {lab=VSS}
N 4080 2460 4170 2460 {lab=VSS}
N 4170 2460 4260 2460 {lab=VSS}
N 4260 2460 4350 2460 {lab=VSS}
N 4350 2460 4440 2460 {lab=VSS}
N 4440 2460 4530 2460 {lab=VSS}
N 4530 2460 4620 2460 {lab=VSS}
N 4620 2460 4710 2460 {lab=VSS}
N -180 -360 -80 -360 {lab=VDD}
N -80 -360 140 -360 {lab=VDD}
N 140 -360 340 -360 {lab=VDD}
N 340 -360 600 -360 {lab=VDD}
N 600 -360 780 -360 {lab=VDD}
N 780 -360 970 -360 {lab=VDD}
N 970 -360 1170 -360 {lab=VDD}
N 1170 -360 1430 -360 {lab=VDD}
N 1430 -360 1610 -360 {lab=VDD}
N 1610 -360 1840 -360 {lab=VDD}
N 1840 -360 2040 -360 {lab=VDD}
N 2040 -360 2240 -360 {lab=VDD}
N 2240 -360 2440 -360 {lab=VDD}
N 2440 -360 2620 -360 {lab=VDD}
N 2620 -360 2840 -360 {lab=VDD}
N 2840 -360 3420 -360 {lab=VDD}
N 3420 -360 3600 -360 {lab=VDD}
N 3600 -360 3740 -360 {lab=VDD}
N 3740 -360 3900 -360 {lab=VDD}
N 3900 -360 4160 -360 {lab=VDD}
N 4160 -360 4260 -360 {lab=VDD}
N -180 360 -80 360 {lab=VSS}
N -80 360 140 360 {lab=VSS}
N 140 360 470 360 {lab=VSS}
N 470 360 780 360 {lab=VSS}
N 780 360 970 360 {lab=VSS}
N 970 360 1300 360 {lab=VSS}
N 1300 360 1610 360 {lab=VSS}
N 1610 360 1840 360 {lab=VSS}
N 1840 360 2040 360 {lab=VSS}
N 2040 360 2240 360 {lab=VSS}
N 2240 360 2440 360 {lab=VSS}
N 2440 360 2620 360 {lab=VSS}
N 2620 360 2840 360 {lab=VSS}
N 2840 360 3240 360 {lab=VSS}
N 3240 360 3420 360 {lab=VSS}
N 3420 360 3600 360 {lab=VSS}
N 3600 360 3740 360 {lab=VSS}
N 3740 360 3900 360 {lab=VSS}
N 3900 360 4160 360 {lab=VSS}
N 4160 360 4260 360 {lab=VSS}
N -180 600 40 600 {lab=VDD}
N 40 600 300 600 {lab=VDD}
N 300 600 560 600 {lab=VDD}
N 560 600 820 600 {lab=VDD}
N 820 600 1080 600 {lab=VDD}
N 1080 600 1340 600 {lab=VDD}
N 1340 600 1620 600 {lab=VDD}
N 1620 600 2840 600 {lab=VDD}
N 2840 600 3320 600 {lab=VDD}
N 3320 600 3560 600 {lab=VDD}
N 3560 600 3960 600 {lab=VDD}
N -180 1500 40 1500 {lab=VSS}
N 40 1500 300 1500 {lab=VSS}
N 300 1500 560 1500 {lab=VSS}
N 560 1500 820 1500 {lab=VSS}
N 820 1500 1080 1500 {lab=VSS}
N 1080 1500 1340 1500 {lab=VSS}
N 1340 1500 1620 1500 {lab=VSS}
N 1620 1500 1790 1500 {lab=VSS}
N 1790 1500 1960 1500 {lab=VSS}
N 1960 1500 2130 1500 {lab=VSS}
N 2130 1500 2300 1500 {lab=VSS}
N 2300 1500 2470 1500 {lab=VSS}
N 2470 1500 2640 1500 {lab=VSS}
N 2640 1500 2840 1500 {lab=VSS}
N 2840 1500 3140 1500 {lab=VSS}
N 3140 1500 3320 1500 {lab=VSS}
N 3320 1500 3560 1500 {lab=VSS}
N 3560 1500 3760 1500 {lab=VSS}
N 3760 1500 3960 1500 {lab=VSS}
C {iopin.sym} -180 -360 2 0 {name=p1 lab=VDD}
C {iopin.sym} -180 360 2 0 {name=p2 lab=VSS}
C {iopin.sym} 3820 1160 0 0 {name=p3 lab=VREF}
C {opin.sym} 1840 2100 0 0 {name=p4 lab=READY}
C {ipin.sym} 1760 -260 0 0 {name=p5 lab=GB}
C {ipin.sym} 260 -40 0 0 {name=p6 lab=A1}
C {ipin.sym} 680 -40 2 0 {name=p7 lab=A2}
C {ipin.sym} 1090 -40 0 0 {name=p8 lab=B1}
C {ipin.sym} 1510 -40 2 0 {name=p9 lab=B2}
C {lab_pin.sym} -180 600 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -180 1500 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -260 0 0 {name=MPW model=sg13_lv_pmos spiceprefix=X w=0.5u l=200u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 260 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X w=4u l=32u ng=1 m=1}
C {lab_pin.sym} -160 -260 0 0 {name=l3 lab=VSS}
C {lab_wire.sym} -80 0 3 0 {name=l4 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -260 0 1 {name=KA1 model=sg13_lv_pmos spiceprefix=X w=2u l=16u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -260 0 0 {name=LA1 model=sg13_lv_pmos spiceprefix=X w=2u l=16u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -260 0 1 {name=LA2 model=sg13_lv_pmos spiceprefix=X w=2u l=16u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -260 0 0 {name=KA2 model=sg13_lv_pmos spiceprefix=X w=2u l=16u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -40 0 0 {name=MA1 model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -40 0 1 {name=MA2 model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 140 0 0 {name=MTA model=sg13_lv_nmos spiceprefix=X w=2u l=32u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 260 0 1 {name=RA1 model=sg13_lv_nmos spiceprefix=X w=0.8u l=32u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 260 0 0 {name=RA2 model=sg13_lv_nmos spiceprefix=X w=0.8u l=32u ng=1 m=1}
C {lab_pin.sym} 420 -40 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 520 -40 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 390 140 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 220 260 2 0 {name=l8 lab=nb}
C {lab_pin.sym} 700 260 0 0 {name=l9 lab=nb}
C {lab_wire.sym} 340 -180 3 0 {name=l10 lab=da1}
C {lab_wire.sym} 600 -180 3 0 {name=l11 lab=da2}
C {lab_wire.sym} 420 60 0 0 {name=l12 lab=ta}
C {lab_wire.sym} 140 20 3 0 {name=l13 lab=ka1}
C {lab_wire.sym} 780 20 3 1 {name=l14 lab=ka2}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 -260 0 1 {name=KB1 model=sg13_lv_pmos spiceprefix=X w=2u l=16u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -260 0 0 {name=LB1 model=sg13_lv_pmos spiceprefix=X w=2u l=16u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -260 0 1 {name=LB2 model=sg13_lv_pmos spiceprefix=X w=2u l=16u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 -260 0 0 {name=KB2 model=sg13_lv_pmos spiceprefix=X w=2u l=16u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -40 0 0 {name=MB1 model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -40 0 1 {name=MB2 model=sg13_lv_nmos spiceprefix=X w=16u l=4u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 140 0 0 {name=MTB model=sg13_lv_nmos spiceprefix=X w=2u l=32u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 260 0 1 {name=RB1 model=sg13_lv_nmos spiceprefix=X w=0.8u l=32u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 260 0 0 {name=RB2 model=sg13_lv_nmos spiceprefix=X w=0.8u l=32u ng=1 m=1}
C {lab_pin.sym} 1250 -40 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1350 -40 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1220 140 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 1050 260 2 0 {name=l18 lab=nb}
C {lab_pin.sym} 1530 260 0 0 {name=l19 lab=nb}
C {lab_wire.sym} 1170 -180 3 0 {name=l20 lab=db1}
C {lab_wire.sym} 1430 -180 3 0 {name=l21 lab=db2}
C {lab_wire.sym} 1250 60 0 0 {name=l22 lab=tb}
C {lab_wire.sym} 970 20 3 0 {name=l23 lab=kb1}
C {lab_wire.sym} 1610 20 3 1 {name=l24 lab=kb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -260 0 0 {name=MQP model=sg13_lv_pmos spiceprefix=X w=4.2u l=14u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 1840 -150 0 0 {name=RQ1A model=rppd spiceprefix=X w=0.5u l=447u m=1 b=0 body=VSS value=""}
C {sg13g2_pr/rppd.sym} 1840 -60 0 0 {name=RQ1B model=rppd spiceprefix=X w=0.5u l=447u m=1 b=0 body=VSS value=""}
C {sg13g2_pr/rppd.sym} 1840 120 0 0 {name=RQ2 model=rppd spiceprefix=X w=0.5u l=6478u m=1 b=0 body=VSS value=""}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -260 0 0 {name=MD model=sg13_lv_pmos spiceprefix=X w=1.6u l=20u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 260 0 1 {name=MDN model=sg13_lv_nmos spiceprefix=X w=3u l=42u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -260 0 0 {name=MQ2 model=sg13_lv_pmos spiceprefix=X w=1u l=14u ng=1 m=1}
C {lab_pin.sym} 2180 -260 0 0 {name=l25 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 260 0 0 {name=MQN model=sg13_lv_nmos spiceprefix=X w=3u l=42u ng=1 m=1}
C {lab_wire.sym} 1840 -215 3 0 {name=l26 lab=p}
C {lab_wire.sym} 1900 0 0 0 {name=l27 lab=pl}
C {lab_wire.sym} 2040 20 3 1 {name=l28 lab=su}
C {lab_wire.sym} 2240 60 3 1 {name=l29 lab=nq}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -260 0 0 {name=MEP model=sg13_lv_pmos spiceprefix=X w=2u l=14u ng=1 m=1}
C {lab_pin.sym} 2380 -260 0 0 {name=l30 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 260 0 0 {name=ME model=sg13_lv_nmos spiceprefix=X w=0.5u l=128u ng=1 m=1}
C {lab_pin.sym} 2380 260 0 0 {name=l31 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -60 0 0 {name=IEP model=sg13_lv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 60 0 0 {name=IEN model=sg13_lv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 2680 0 2 0 {name=l32 lab=pe}
C {lab_wire.sym} 2440 -120 3 0 {name=l33 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -260 0 1 {name=MG model=sg13_lv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 260 0 0 {name=MGL model=sg13_lv_nmos spiceprefix=X w=3u l=32u ng=1 m=1}
C {lab_pin.sym} 2780 260 0 0 {name=l34 lab=nb}
C {sg13g2_pr/cap_cmim.sym} 3240 260 0 0 {name=CF model=cap_cmim spiceprefix=X w=28u l=28u m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -260 0 0 {name=MK model=sg13_lv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 260 0 1 {name=MKN model=sg13_lv_nmos spiceprefix=X w=1u l=8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 260 0 0 {name=MKM model=sg13_lv_nmos spiceprefix=X w=1u l=8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -260 0 0 {name=MKR model=sg13_lv_pmos spiceprefix=X w=0.5u l=200u ng=1 m=1}
C {lab_pin.sym} 3540 -260 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -60 0 0 {name=IXP model=sg13_lv_pmos spiceprefix=X w=0.15u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 60 0 0 {name=IXN model=sg13_lv_nmos spiceprefix=X w=0.3u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -60 0 0 {name=IDP model=sg13_lv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 60 0 0 {name=IDN model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {lab_pin.sym} 3960 0 2 0 {name=l36 lab=xd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 -60 0 0 {name=IEDP model=sg13_lv_pmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 60 0 0 {name=IEDN model=sg13_lv_nmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {lab_pin.sym} 4060 0 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 4220 0 2 0 {name=l38 lab=xe}
C {lab_wire.sym} 2840 40 3 0 {name=l39 lab=g}
C {lab_wire.sym} 3420 40 3 1 {name=l40 lab=kn}
C {lab_wire.sym} 3600 -120 3 0 {name=l41 lab=x}
C {lab_wire.sym} 3800 0 0 0 {name=l42 lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 990 0 0 {name=IKA1P model=sg13_lv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1110 0 0 {name=IKA1N model=sg13_lv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} -60 1050 0 0 {name=l43 lab=ka1}
C {lab_pin.sym} 100 1050 2 0 {name=l44 lab=ka1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 990 0 0 {name=IKA2P model=sg13_lv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1110 0 0 {name=IKA2N model=sg13_lv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 200 1050 0 0 {name=l45 lab=ka2}
C {lab_pin.sym} 360 1050 2 0 {name=l46 lab=ka2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 990 0 0 {name=IKB1P model=sg13_lv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1110 0 0 {name=IKB1N model=sg13_lv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 460 1050 0 0 {name=l47 lab=kb1}
C {lab_pin.sym} 620 1050 2 0 {name=l48 lab=kb1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 990 0 0 {name=IKB2P model=sg13_lv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1110 0 0 {name=IKB2N model=sg13_lv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 720 1050 0 0 {name=l49 lab=kb2}
C {lab_pin.sym} 880 1050 2 0 {name=l50 lab=kb2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 990 0 0 {name=ISUP model=sg13_lv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1110 0 0 {name=ISUN model=sg13_lv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_pin.sym} 980 1050 0 0 {name=l51 lab=su}
C {lab_pin.sym} 1140 1050 2 0 {name=l52 lab=sub}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 990 0 0 {name=IPEP model=sg13_lv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1110 0 0 {name=IPEN model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1240 1050 0 0 {name=l53 lab=pe}
C {lab_pin.sym} 1400 1050 2 0 {name=l54 lab=peb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 680 0 0 {name=POK model=sg13_lv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
C {lab_pin.sym} 1560 680 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=N1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1570 1400 0 0 {name=l56 lab=ka1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1770 1400 0 0 {name=N2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1740 1400 0 0 {name=l57 lab=ka2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1400 0 0 {name=N3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 1910 1400 0 0 {name=l58 lab=kb1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2110 1400 0 0 {name=N4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2080 1400 0 0 {name=l59 lab=kb2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1400 0 0 {name=N5 model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2250 1400 0 0 {name=l60 lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1400 0 0 {name=N6 model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2420 1400 0 0 {name=l61 lab=peb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1400 0 0 {name=N7 model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2590 1400 0 0 {name=l62 lab=xe}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 990 0 0 {name=IBP model=sg13_lv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 1110 0 0 {name=IBN model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {lab_pin.sym} 2900 1050 2 0 {name=l63 lab=nokb}
C {lab_wire.sym} 1705 1330 0 0 {name=l64 lab=ok}
C {sg13g2_pr/cap_cmim.sym} 3140 1400 0 0 {name=C1 model=cap_cmim spiceprefix=X w=24u l=24u m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 680 0 0 {name=MS1 model=sg13_lv_pmos spiceprefix=X w=2u l=14u ng=1 m=1}
C {lab_pin.sym} 3260 680 0 0 {name=l65 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1400 0 0 {name=RS1 model=sg13_lv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 3270 1400 0 0 {name=l66 lab=nokb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 990 0 0 {name=IHP model=sg13_lv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 1110 0 0 {name=IHN model=sg13_lv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_wire.sym} 3320 850 3 0 {name=l67 lab=t1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 1250 0 0 {name=MH model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_wire.sym} 3620 1050 0 0 {name=l68 lab=hold}
C {sg13g2_pr/cap_cmim.sym} 160 2360 0 0 {name=C2 model=cap_cmim spiceprefix=X w=27u l=27u m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1820 0 0 {name=MS2 model=sg13_lv_pmos spiceprefix=X w=2u l=14u ng=1 m=1}
C {lab_pin.sym} 280 1820 0 0 {name=l69 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2360 0 0 {name=RS2 model=sg13_lv_nmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {lab_pin.sym} 290 2360 0 0 {name=l70 lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2040 0 0 {name=IRP model=sg13_lv_pmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2160 0 0 {name=IRN model=sg13_lv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
C {lab_wire.sym} 340 1990 3 0 {name=l71 lab=t2}
C {lab_pin.sym} 640 2100 2 0 {name=l72 lab=rn}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1820 0 0 {name=PRW model=sg13_lv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
C {lab_pin.sym} 780 1820 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2360 0 0 {name=NRW1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {lab_pin.sym} 790 2360 0 0 {name=l74 lab=rn}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 2360 0 0 {name=NRW2 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 960 2360 0 0 {name=l75 lab=xd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2360 0 0 {name=NRW3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=2u ng=1 m=1}
C {lab_pin.sym} 1130 2360 0 0 {name=l76 lab=nokb}
C {lab_wire.sym} 925 2290 0 0 {name=l77 lab=rw}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2040 0 0 {name=IWP model=sg13_lv_pmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2160 0 0 {name=IWN model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2040 0 0 {name=ORP model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2160 0 0 {name=ORN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_wire.sym} 1420 2100 0 0 {name=l78 lab=rwb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2360 0 0 {name=ORF model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 1730 2360 0 0 {name=l79 lab=xd}
C {sg13g2_pr/cap_cmim.sym} 2340 2100 0 0 {name=CDD model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {capa.sym} 2640 2360 0 0 {name=CWNB value=5f m=1}
C {lab_pin.sym} 2640 2300 1 0 {name=l80 lab=nb}
C {capa.sym} 2730 2360 0 0 {name=CWTA value=5f m=1}
C {lab_pin.sym} 2730 2300 1 0 {name=l81 lab=ta}
C {capa.sym} 2820 2360 0 0 {name=CWTB value=5f m=1}
C {lab_pin.sym} 2820 2300 1 0 {name=l82 lab=tb}
C {capa.sym} 2910 2360 0 0 {name=CWDA1 value=5f m=1}
C {lab_pin.sym} 2910 2300 1 0 {name=l83 lab=da1}
C {capa.sym} 3000 2360 0 0 {name=CWDA2 value=5f m=1}
C {lab_pin.sym} 3000 2300 1 0 {name=l84 lab=da2}
C {capa.sym} 3090 2360 0 0 {name=CWDB1 value=5f m=1}
C {lab_pin.sym} 3090 2300 1 0 {name=l85 lab=db1}
C {capa.sym} 3180 2360 0 0 {name=CWDB2 value=5f m=1}
C {lab_pin.sym} 3180 2300 1 0 {name=l86 lab=db2}
C {capa.sym} 3270 2360 0 0 {name=CWKA1 value=5f m=1}
C {lab_pin.sym} 3270 2300 1 0 {name=l87 lab=ka1}
C {capa.sym} 3360 2360 0 0 {name=CWKA2 value=5f m=1}
C {lab_pin.sym} 3360 2300 1 0 {name=l88 lab=ka2}
C {capa.sym} 3450 2360 0 0 {name=CWKB1 value=5f m=1}
C {lab_pin.sym} 3450 2300 1 0 {name=l89 lab=kb1}
C {capa.sym} 3540 2360 0 0 {name=CWKB2 value=5f m=1}
C {lab_pin.sym} 3540 2300 1 0 {name=l90 lab=kb2}
C {capa.sym} 3630 2360 0 0 {name=CWP value=5f m=1}
C {lab_pin.sym} 3630 2300 1 0 {name=l91 lab=p}
C {capa.sym} 3720 2360 0 0 {name=CWPL value=5f m=1}
C {lab_pin.sym} 3720 2300 1 0 {name=l92 lab=pl}
C {capa.sym} 3810 2360 0 0 {name=CWSU value=5f m=1}
C {lab_pin.sym} 3810 2300 1 0 {name=l93 lab=su}
C {capa.sym} 3900 2360 0 0 {name=CWNQ value=5f m=1}
C {lab_pin.sym} 3900 2300 1 0 {name=l94 lab=nq}
C {capa.sym} 3990 2360 0 0 {name=CWY value=5f m=1}
C {lab_pin.sym} 3990 2300 1 0 {name=l95 lab=y}
C {capa.sym} 4080 2360 0 0 {name=CWG value=5f m=1}
C {lab_pin.sym} 4080 2300 1 0 {name=l96 lab=g}
C {capa.sym} 4170 2360 0 0 {name=CWKN value=5f m=1}
C {lab_pin.sym} 4170 2300 1 0 {name=l97 lab=kn}
C {capa.sym} 4260 2360 0 0 {name=CWOK value=5f m=1}
C {lab_pin.sym} 4260 2300 1 0 {name=l98 lab=ok}
C {capa.sym} 4350 2360 0 0 {name=CWRW value=5f m=1}
C {lab_pin.sym} 4350 2300 1 0 {name=l99 lab=rw}
C {capa.sym} 4440 2360 0 0 {name=CWNOKB value=5f m=1}
C {lab_pin.sym} 4440 2300 1 0 {name=l100 lab=nokb}
C {capa.sym} 4530 2360 0 0 {name=CWHOLD value=5f m=1}
C {lab_pin.sym} 4530 2300 1 0 {name=l101 lab=hold}
C {capa.sym} 4620 2360 0 0 {name=CWRN value=5f m=1}
C {lab_pin.sym} 4620 2300 1 0 {name=l102 lab=rn}
C {lab_pin.sym} -180 1740 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} -180 2460 0 0 {name=l104 lab=VSS}
T {always-on bias,
about 80 nA} -60 -200 0 0 0.2 0.2 {}
T {bias diode} -60 185 0 0 0.2 0.2 {}
T {diode loads} 390 -345 0 0 0.2 0.2 {}
T {copy of
side 1} 160 -185 0 0 0.2 0.2 {}
T {copy of
side 2} 700 -185 0 0 0.2 0.2 {}
T {pair on the loop a
amplifier inputs} 350 12 0 0 0.2 0.2 {}
T {tail at half
the bias} 490 195 0 0 0.2 0.2 {}
T {references at
0.4 of the tail} 530 250 0 0 0.2 0.2 {}
T {ka1 and ka2 both high
only while A1 and A2
are within a few mV} 160 80 0 0 0.2 0.2 {}
T {diode loads} 1220 -345 0 0 0.2 0.2 {}
T {copy of
side 1} 990 -185 0 0 0.2 0.2 {}
T {copy of
side 2} 1530 -185 0 0 0.2 0.2 {}
T {pair on the loop b
amplifier inputs} 1180 12 0 0 0.2 0.2 {}
T {tail at half
the bias} 1320 195 0 0 0.2 0.2 {}
T {references at
0.4 of the tail} 1360 250 0 0 0.2 0.2 {}
T {kb1 and kb2 both high
only while B1 and B2
are within a few mV} 990 80 0 0 0.2 0.2 {}
T {copy of core b's
current into rppd;
4.2/14 um for matching;
pl at 0.88 of p;
rq1 in two halves, so
the dc operating point
converges (design notes)} 1660 -205 0 0 0.2 0.2 {}
T {trip 3 to 84 mV above
the supply vref needs,
18 mV or more below 1.08 V:
pl plus a pmos threshold
in weak inversion;
1.6/20 um keeps its gate
small on pl} 2060 -200 0 0 0.2 0.2 {}
T {su high once vdd
clears the trip} 2060 -110 0 0 0.2 0.2 {}
T {second copy, pull-down;
3/42 um: 1 mV of trip
mismatch; w/l 1/14
for the dc op point} 2070 285 0 0 0.2 0.2 {}
T {copy of core b's
current} 2460 -200 0 0 0.2 0.2 {}
T {core b's current above
0.85 of its own:
p above an nmos threshold} 2460 140 0 0 0.2 0.2 {}
T {g holds vdd less a threshold;
a fall faster than about
50 mV/us trips x} 2900 -200 0 0 0.2 0.2 {}
T {slow leak} 2860 200 0 0 0.2 0.2 {}
T {x low
while vdd
is steady} 3440 -200 0 0 0.2 0.2 {}
T {weak pull-up} 3620 -200 0 0 0.2 0.2 {}
T {xd to the ready nor,
xe to the all-good nor} 3920 120 0 0 0.2 0.2 {}
T {current-starved, so that a slow
input draws little supply current} 60 1200 0 0 0.2 0.2 {}
T {all good: ok high} 1740 640 0 0 0.2 0.2 {}
T {wired nor: no series stack, so no node floats;
pull-up about 1 uA, drawn only while not ready} 1740 770 0 0 0.2 0.2 {}
T {copy of core b's
current} 3340 740 0 0 0.2 0.2 {}
T {reset} 3340 1445 0 0 0.2 0.2 {}
T {release timer,
about 6 us} 2990 1320 0 0 0.2 0.2 {}
T {hold until
t1 trips} 3580 1170 0 0 0.2 0.2 {}
T {hold switch} 3780 1100 0 0 0.2 0.2 {}
T {thick oxide, leaks
46 pA at 125 C} 3780 1320 0 0 0.2 0.2 {}
T {copy of core b's
current} 360 1880 0 0 0.2 0.2 {}
T {reset} 360 2405 0 0 0.2 0.2 {}
T {ready timer, about 7 us,
after vref is within 1 %} 10 2280 0 0 0.2 0.2 {}
T {wired nor, weak pull-up} 880 1780 0 0 0.2 0.2 {}
T {starved, so that
a slow rw draws
little supply current} 1400 1870 0 0 0.2 0.2 {}
T {drives 50 fF} 1860 2030 0 0 0.2 0.2 {}
T {orf takes ready low
within tens of ns
of a dip} 1800 2235 0 0 0.2 0.2 {}
T {local
decoupling} 2360 2160 0 0 0.2 0.2 {}
T {estimated wire load} 2620 2220 0 0 0.2 0.2 {}
