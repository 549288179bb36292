v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -480 3160 -480 {lab=VDD}
N -200 360 3160 360 {lab=VSS}
N -200 -400 1460 -400 {lab=GA}
N 380 -40 3100 -40 {lab=CASP}
C {iopin.sym} -200 -480 2 0 {name=p1 lab=VDD}
C {iopin.sym} -200 360 2 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p3 lab=GA}
C {opin.sym} 3100 -40 0 0 {name=p4 lab=CASP}
C {opin.sym} 1240 20 0 0 {name=p5 lab=CASN}
C {opin.sym} 2660 -80 0 0 {name=p6 lab=IBA}
C {opin.sym} 3060 -80 0 0 {name=p7 lab=IBB}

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

N 1400 -40 1400 50 {lab=CASP}
N 1400 110 1400 360 {lab=VSS}

C {capa.sym} 1400 80 0 0 {name=CWP value=30f m=1}
T {estimated wire load} 1415 120 0 0 0.2 0.2 {}

N 1460 -400 1460 -280 {lab=GA}
N 1460 -280 1480 -280 {lab=GA}
N 1520 -480 1520 -310 {lab=VDD}
N 1520 -310 1520 -280 {lab=VDD}
N 1520 -250 1520 140 {lab=nm}
N 1520 140 1720 140 {lab=nm}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -280 0 0 {name=MPJ model=sg13_lv_pmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
T {starts the pair once
core A is kicked} 1290 -360 0 0 0.2 0.2 {}

N 1740 -280 1740 -340 {lab=pm}
N 1780 -480 1780 -310 {lab=VDD}
N 1780 -310 1780 -280 {lab=VDD}
N 1780 -250 1780 -190 {lab=p2}
N 1720 -40 1720 -160 {lab=CASP}
N 1720 -160 1740 -160 {lab=CASP}
N 1780 -160 1840 -160 {lab=VDD}
N 1780 -130 1780 140 {lab=nm}
N 1780 140 1780 170 {lab=nm}
N 1740 200 1720 200 {lab=nm}
N 1720 200 1720 140 {lab=nm}
N 1720 140 1780 140 {lab=nm}
N 1780 140 2120 140 {lab=nm}
N 1780 200 1780 230 {lab=VSS}
N 1780 230 1780 360 {lab=VSS}
C {lab_pin.sym} 1840 -160 2 0 {name=l7 lab=VDD}
C {lab_wire.sym} 1780 -220 0 0 {name=l8 lab=p2}
C {lab_wire.sym} 1900 140 0 0 {name=l9 lab=nm}

C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -280 0 0 {name=MPM2 model=sg13_lv_pmos spiceprefix=X w=6u l=7u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -160 0 0 {name=MCM2 model=sg13_lv_pmos spiceprefix=X w=6u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MNM1 model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1}
T {mirror at the units'
density, 1:1} 1870 -310 0 0 0.2 0.2 {}
T {cascodes so the current
does not follow VDD} 1900 -180 0 0 0.2 0.2 {}
T {diode, 1:8 with MNM2} 1870 190 0 0 0.2 0.2 {}

N 1740 -340 2080 -340 {lab=pm}
N 2080 -340 2140 -340 {lab=pm}
N 2140 -280 2140 -340 {lab=pm}
N 2180 -480 2180 -310 {lab=VDD}
N 2180 -310 2180 -280 {lab=VDD}
N 2180 -250 2180 -190 {lab=p1}
N 2120 -40 2120 -160 {lab=CASP}
N 2120 -160 2140 -160 {lab=CASP}
N 2180 -160 2240 -160 {lab=VDD}
N 2180 -130 2180 -100 {lab=pm}
N 2180 -100 2180 50 {lab=pm}
N 2180 -100 2080 -100 {lab=pm}
N 2080 -100 2080 -340 {lab=pm}
N 2120 80 2140 80 {lab=CASN}
N 2180 80 2240 80 {lab=VSS}
N 2180 110 2180 170 {lab=n2}
N 2120 140 2120 200 {lab=nm}
N 2120 200 2140 200 {lab=nm}
N 2180 200 2240 200 {lab=VSS}
N 2180 230 2180 260 {lab=rm}
N 2180 320 2180 360 {lab=VSS}
C {lab_pin.sym} 2240 -160 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 2120 80 0 0 {name=l11 lab=CASN}
C {lab_pin.sym} 2240 80 2 0 {name=l12 lab=VSS}
C {lab_pin.sym} 2240 200 2 0 {name=l13 lab=VSS}
C {lab_wire.sym} 1900 -340 0 0 {name=l14 lab=pm}
C {lab_wire.sym} 2180 -220 0 0 {name=l15 lab=p1}
C {lab_wire.sym} 2180 140 0 0 {name=l16 lab=n2}
C {lab_wire.sym} 2180 245 0 0 {name=l17 lab=rm}

C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -280 0 0 {name=MPM1 model=sg13_lv_pmos spiceprefix=X w=6u l=7u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -160 0 0 {name=MCM1 model=sg13_lv_pmos spiceprefix=X w=6u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 80 0 0 {name=MNCM2 model=sg13_lv_nmos spiceprefix=X w=32u l=4u ng=8 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MNM2 model=sg13_lv_nmos spiceprefix=X w=32u l=4u ng=8 m=1}
C {sg13g2_pr/rppd.sym} 2180 290 0 0 {name=RM model=rppd spiceprefix=X w=1u l=640u m=1 b=0 body=VSS value=""}
T {mirror, as MPM2} 2270 -310 0 0 0.2 0.2 {}
T {cascode} 2300 -180 0 0 0.2 0.2 {}
T {cascode, so the current
does not follow VDD} 2300 50 0 0 0.2 0.2 {}
T {1:8 in weak inversion,
I = n VT ln 8 / RM} 2300 170 0 0 0.2 0.2 {}
T {166 kOhm,
about 0.43 uA at typ} 2320 270 0 0 0.2 0.2 {}

N 2140 -340 2540 -340 {lab=pm}
N 2540 -280 2540 -340 {lab=pm}
N 2580 -480 2580 -310 {lab=VDD}
N 2580 -310 2580 -280 {lab=VDD}
N 2580 -250 2580 -190 {lab=pba}
N 2520 -40 2520 -160 {lab=CASP}
N 2520 -160 2540 -160 {lab=CASP}
N 2580 -160 2640 -160 {lab=VDD}
N 2580 -130 2580 -80 {lab=IBA}
N 2580 -80 2660 -80 {lab=IBA}
C {lab_pin.sym} 2640 -160 2 0 {name=l18 lab=VDD}
C {lab_wire.sym} 2580 -220 0 0 {name=l19 lab=pba}

C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -280 0 0 {name=MPBA model=sg13_lv_pmos spiceprefix=X w=6u l=7u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -160 0 0 {name=MCBA model=sg13_lv_pmos spiceprefix=X w=6u l=4u ng=1 m=1}
T {copy into amplifier A's
bias diode} 2670 -310 0 0 0.2 0.2 {}
T {cascode} 2700 -180 0 0 0.2 0.2 {}

N 2540 -340 2940 -340 {lab=pm}
N 2940 -280 2940 -340 {lab=pm}
N 2980 -480 2980 -310 {lab=VDD}
N 2980 -310 2980 -280 {lab=VDD}
N 2980 -250 2980 -190 {lab=pbb}
N 2920 -40 2920 -160 {lab=CASP}
N 2920 -160 2940 -160 {lab=CASP}
N 2980 -160 3040 -160 {lab=VDD}
N 2980 -130 2980 -80 {lab=IBB}
N 2980 -80 3060 -80 {lab=IBB}
C {lab_pin.sym} 3040 -160 2 0 {name=l20 lab=VDD}
C {lab_wire.sym} 2980 -220 0 0 {name=l21 lab=pbb}

C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -280 0 0 {name=MPBB model=sg13_lv_pmos spiceprefix=X w=6u l=7u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -160 0 0 {name=MCBB model=sg13_lv_pmos spiceprefix=X w=6u l=4u ng=1 m=1}
T {copy into amplifier B's
bias diode} 3070 -310 0 0 0.2 0.2 {}
T {cascode} 3100 -180 0 0 0.2 0.2 {}
