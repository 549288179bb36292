v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -480 2600 -480 {lab=VDD}
N -200 360 2600 360 {lab=VSS}
N -200 -400 1180 -400 {lab=GA}
N 380 -40 2520 -40 {lab=CASP}
C {iopin.sym} -200 -480 2 0 {name=p1 lab=VDD}
C {iopin.sym} -200 360 2 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p3 lab=GA}
C {opin.sym} 2520 -40 0 0 {name=p4 lab=CASP}
C {opin.sym} 1240 20 0 0 {name=p5 lab=CASN}
C {opin.sym} 1800 -80 0 0 {name=p6 lab=IBA}
C {opin.sym} 2300 -80 0 0 {name=p7 lab=IBB}

N -40 -400 -40 -280 {lab=GA}
N -40 -280 -20 -280 {lab=GA}
N 20 -480 20 -310 {lab=VDD}
N 20 -310 20 -280 {lab=VDD}
N 20 -250 20 170 {lab=nc}
N -20 200 -40 200 {lab=nc}
N -40 200 -40 140 {lab=nc}
N -40 140 20 140 {lab=nc}
N 20 140 320 140 {lab=nc}
N 320 140 320 200 {lab=nc}
N 320 200 340 200 {lab=nc}
N 20 200 20 230 {lab=VSS}
N 20 230 20 360 {lab=VSS}
N 380 -480 380 -310 {lab=VDD}
N 380 -310 380 -280 {lab=VDD}
N 380 -250 380 -190 {lab=pd}
N 340 -280 320 -280 {lab=pd}
N 320 -280 320 -220 {lab=pd}
N 320 -220 380 -220 {lab=pd}
N 380 -130 380 170 {lab=CASP}
N 380 200 380 230 {lab=VSS}
N 380 230 380 360 {lab=VSS}
C {lab_wire.sym} 200 140 0 0 {name=l1 lab=nc}
C {lab_wire.sym} 370 -220 0 0 {name=l2 lab=pd}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MPC model=sg13_lv_pmos spiceprefix=X w=10u l=7u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MND model=sg13_lv_nmos spiceprefix=X w=4u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -280 0 0 {name=MPD model=sg13_lv_pmos spiceprefix=X w=2.5u l=4u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 380 -160 0 0 {name=RSH model=rppd spiceprefix=X w=1u l=500u m=1 b=0 body=VDD value=""}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MNS model=sg13_lv_nmos spiceprefix=X w=4u l=10u ng=1 m=1}
T {quarter unit, no cascode,
so a kick on GA
pulls CASP down} 110 -310 0 0 0.2 0.2 {}
T {diode, 1:1 with MNS} 110 190 0 0 0.2 0.2 {}
T {4x the density of
a cascode finger} 470 -310 0 0 0.2 0.2 {}
T {sets V_M = VDD - V_DP
near 0.18 V} 500 -190 0 0 0.2 0.2 {}
T {sinks the CASP stack from VSS,
so CASP follows VDD} 470 180 0 0 0.2 0.2 {}

N 720 -400 720 -280 {lab=GA}
N 720 -280 740 -280 {lab=GA}
N 780 -480 780 -310 {lab=VDD}
N 780 -310 780 -280 {lab=VDD}
N 780 -250 780 -190 {lab=pn}
N 700 -40 700 -160 {lab=CASP}
N 700 -160 740 -160 {lab=CASP}
N 780 -160 860 -160 {lab=VDD}
N 780 -130 780 50 {lab=CASN}
N 740 80 720 80 {lab=CASN}
N 720 80 720 20 {lab=CASN}
N 720 20 780 20 {lab=CASN}
N 780 20 1240 20 {lab=CASN}
N 780 80 860 80 {lab=VSS}
N 780 110 780 170 {lab=nb}
N 740 200 720 200 {lab=nb}
N 720 200 720 140 {lab=nb}
N 720 140 780 140 {lab=nb}
N 780 200 780 230 {lab=VSS}
N 780 230 780 360 {lab=VSS}
N 1160 20 1160 50 {lab=CASN}
N 1160 110 1160 360 {lab=VSS}
C {lab_pin.sym} 860 -160 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 860 80 2 0 {name=l4 lab=VSS}
C {lab_wire.sym} 780 -220 0 0 {name=l5 lab=pn}
C {lab_wire.sym} 770 140 0 0 {name=l6 lab=nb}

C {sg13g2_pr/sg13_lv_pmos.sym} 760 -280 0 0 {name=MPN model=sg13_lv_pmos spiceprefix=X w=10u l=7u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -160 0 0 {name=MCN model=sg13_lv_pmos spiceprefix=X w=10u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 80 0 0 {name=MNB1 model=sg13_lv_nmos spiceprefix=X w=4u l=5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MNB2 model=sg13_lv_nmos spiceprefix=X w=6u l=40u ng=1 m=1}
C {capa.sym} 1160 80 0 0 {name=CWN value=30f m=1}
T {quarter unit} 900 -310 0 0 0.2 0.2 {}
T {cascode} 920 -180 0 0 0.2 0.2 {}
T {replica of the sink cascode
at its current density} 920 50 0 0 0.2 0.2 {}
T {replica of the sink unit,
a little denser so that ns
sits at or above nin} 920 190 0 0 0.2 0.2 {}
T {estimated wire load} 1175 120 0 0 0.2 0.2 {}

N 1180 -400 1180 -370 {lab=GA}
N 1180 -310 1180 -280 {lab=gf}
N 1420 -480 1420 -370 {lab=VDD}
N 1420 -310 1420 -280 {lab=gf}
N 1180 -280 1680 -280 {lab=gf}
N 1400 -40 1400 50 {lab=CASP}
N 1400 110 1400 360 {lab=VSS}
C {lab_wire.sym} 1560 -280 0 0 {name=l7 lab=gf}

C {sg13g2_pr/rppd.sym} 1180 -340 0 0 {name=RF model=rppd spiceprefix=X w=0.5u l=3900u m=1 b=0 body=VDD value=""}
C {sg13g2_pr/cap_cmim.sym} 1420 -340 0 1 {name=CF model=cap_cmim spiceprefix=X w=82u l=82u m=1}
C {capa.sym} 1400 80 0 0 {name=CWP value=30f m=1}
T {2 MOhm, corner far below the loop crossover,
body on VDD (NWell) because a body
at VSS costs 20 dB of PSRR} 1190 -250 0 0 0.2 0.2 {}
T {10 pF to VDD,
corner near 8 kHz} 1460 -250 0 0 0.2 0.2 {}
T {estimated wire load} 1415 120 0 0 0.2 0.2 {}

N 1720 -480 1720 -430 {lab=VDD}
N 1720 -370 1720 -310 {lab=sa}
N 1720 -280 1800 -280 {lab=VDD}
N 1720 -250 1720 -190 {lab=pba}
N 1660 -40 1660 -160 {lab=CASP}
N 1660 -160 1680 -160 {lab=CASP}
N 1720 -160 1800 -160 {lab=VDD}
N 1720 -130 1720 -80 {lab=IBA}
N 1720 -80 1800 -80 {lab=IBA}
C {lab_pin.sym} 1800 -280 2 0 {name=l8 lab=VDD}
C {lab_pin.sym} 1800 -160 2 0 {name=l9 lab=VDD}
C {lab_wire.sym} 1720 -340 0 0 {name=l10 lab=sa}
C {lab_wire.sym} 1720 -220 0 0 {name=l11 lab=pba}

C {sg13g2_pr/rppd.sym} 1720 -400 0 0 {name=RSA model=rppd spiceprefix=X w=1u l=780u m=1 b=0 body=VDD value=""}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -280 0 0 {name=MPBA model=sg13_lv_pmos spiceprefix=X w=40u l=7u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -160 0 0 {name=MCBA model=sg13_lv_pmos spiceprefix=X w=40u l=4u ng=4 m=1}
T {200 kOhm degeneration caps
the bias near 3 uA,
no latch at high current} 1840 -430 0 0 0.2 0.2 {}
T {amplifier A, filtered so its
sink does not follow GA
near crossover} 1860 -300 0 0 0.2 0.2 {}
T {cascode} 1860 -180 0 0 0.2 0.2 {}

N 2220 -480 2220 -430 {lab=VDD}
N 2220 -370 2220 -310 {lab=sb}
N 2140 -280 2180 -280 {lab=GA}
N 2220 -280 2300 -280 {lab=VDD}
N 2220 -250 2220 -190 {lab=pbb}
N 2160 -40 2160 -160 {lab=CASP}
N 2160 -160 2180 -160 {lab=CASP}
N 2220 -160 2300 -160 {lab=VDD}
N 2220 -130 2220 -80 {lab=IBB}
N 2220 -80 2300 -80 {lab=IBB}
C {lab_pin.sym} 2140 -280 0 0 {name=l12 lab=GA}
C {lab_pin.sym} 2300 -280 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} 2300 -160 2 0 {name=l14 lab=VDD}
C {lab_wire.sym} 2220 -340 0 0 {name=l15 lab=sb}
C {lab_wire.sym} 2220 -220 0 0 {name=l16 lab=pbb}

C {sg13g2_pr/rppd.sym} 2220 -400 0 0 {name=RSB model=rppd spiceprefix=X w=1u l=780u m=1 b=0 body=VDD value=""}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -280 0 0 {name=MPBB model=sg13_lv_pmos spiceprefix=X w=40u l=7u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -160 0 0 {name=MCBB model=sg13_lv_pmos spiceprefix=X w=40u l=4u ng=4 m=1}
T {degeneration as RSA} 2340 -430 0 0 0.2 0.2 {}
T {amplifier B, from core A,
so it runs while core B is off} 2360 -300 0 0 0.2 0.2 {}
T {cascode} 2360 -180 0 0 0.2 0.2 {}
