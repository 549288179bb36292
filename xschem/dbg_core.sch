v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -420 -640 3460 -640 {lab=VDD}
N -420 420 3460 420 {lab=VSS}
N -420 -470 1180 -470 {lab=GA}
N 1600 -470 2780 -470 {lab=GB}
N -420 -310 3080 -310 {lab=CASP}
N -420 -260 20 -260 {lab=A1}
N 420 -260 720 -260 {lab=A2}
N 1460 -260 1720 -260 {lab=B2}
N 2120 -260 2580 -260 {lab=B1}
C {iopin.sym} -420 -640 2 0 {name=p1 lab=VDD}
C {iopin.sym} -420 420 2 0 {name=p2 lab=VSS}
C {opin.sym} 3460 -260 0 0 {name=p3 lab=VREF}
C {ipin.sym} -420 -470 0 0 {name=p4 lab=GA}
C {ipin.sym} 1600 -470 0 0 {name=p5 lab=GB}
C {opin.sym} -420 -260 2 0 {name=p6 lab=A1}
C {opin.sym} 720 -260 0 0 {name=p7 lab=A2}
C {opin.sym} 2580 -260 0 0 {name=p8 lab=B1}
C {opin.sym} 1460 -260 2 0 {name=p9 lab=B2}
C {ipin.sym} -420 -310 0 0 {name=p10 lab=CASP}

N 20 -570 20 -640 {lab=VDD}
N 20 -540 20 -570 {lab=VDD}
N 20 -510 20 -410 {lab=dpa1}
N -20 -540 -20 -470 {lab=GA}
N 20 -380 100 -380 {lab=VDD}
N 100 -380 100 -640 {lab=VDD}
N -20 -380 -20 -310 {lab=CASP}
N 20 -350 20 -260 {lab=A1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MPA1 model=sg13_lv_pmos spiceprefix=X w=40u l=7u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MCA1 model=sg13_lv_pmos spiceprefix=X w=40u l=4u ng=4 m=1}
C {lab_wire.sym} 20 -490 3 0 {name=l1 lab=dpa1}
T {unit, 4 fingers of 10/7,
280 um2} 110 -570 0 0 0.2 0.2 {}
T {cascode, drain held
at VDD - V_M} 110 -410 0 0 0.2 0.2 {}

N 420 -570 420 -640 {lab=VDD}
N 420 -540 420 -570 {lab=VDD}
N 420 -510 420 -410 {lab=dpa2}
N 380 -540 380 -470 {lab=GA}
N 420 -380 500 -380 {lab=VDD}
N 500 -380 500 -640 {lab=VDD}
N 380 -380 380 -310 {lab=CASP}
N 420 -350 420 -260 {lab=A2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -540 0 0 {name=MPA2 model=sg13_lv_pmos spiceprefix=X w=40u l=7u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=MCA2 model=sg13_lv_pmos spiceprefix=X w=40u l=4u ng=4 m=1}
C {lab_wire.sym} 420 -490 3 0 {name=l2 lab=dpa2}
T {unit} 510 -570 0 0 0.2 0.2 {}
T {cascode} 510 -410 0 0 0.2 0.2 {}

N -300 -260 -300 210 {lab=A1}
N -340 240 -360 240 {lab=VSS}
N -360 240 -360 320 {lab=VSS}
N -360 320 -300 320 {lab=VSS}
N -300 240 -300 270 {lab=VSS}
N -300 270 -300 420 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} -320 240 0 0 {name=QLA[35:0] model=npn13G2 spiceprefix=X Nx=10}
T {leak dummies, off; their
collector leak gives the Q1
node k/(k+1) of the Q2
node's leak at 125 C} -290 300 0 0 0.2 0.2 {}

N -120 -260 -120 210 {lab=A1}
N -160 240 -180 240 {lab=A1}
N -180 240 -180 190 {lab=A1}
N -180 190 -120 190 {lab=A1}
N -120 240 -120 270 {lab=VSS}
N -120 270 -120 420 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} -140 240 0 0 {name=Q1A[31:0] model=npn13G2 spiceprefix=X Nx=1}
T {separate instances,
each draws its own IS} -110 300 0 0 0.2 0.2 {}

N 20 -180 20 -150 {lab=A1,r1a1_1,r1a1_2,r1a1_3,r1a1_4,r1a1_5,r1a1_6 bus=true}
N 20 -90 20 -60 {lab=r1a1_1,r1a1_2,r1a1_3,r1a1_4,r1a1_5,r1a1_6,VSS bus=true}
C {sg13g2_pr/rppd.sym} 20 -120 0 0 {name=R1A1[0:6] model=rppd spiceprefix=X w=1u l=200u m=1 b=0 body=VSS value=""}
C {lab_pin.sym} 20 -180 2 0 {name=l38 lab=A1,r1a1_1,r1a1_2,r1a1_3,r1a1_4,r1a1_5,r1a1_6}
C {lab_pin.sym} 20 -60 2 0 {name=l39 lab=r1a1_1,r1a1_2,r1a1_3,r1a1_4,r1a1_5,r1a1_6,VSS}
T {R1A, 7 units} 120 -140 0 0 0.2 0.2 {}

N 420 60 420 90 {lab=A2,r1a2_1,r1a2_2,r1a2_3,r1a2_4,r1a2_5,r1a2_6 bus=true}
N 420 150 420 180 {lab=r1a2_1,r1a2_2,r1a2_3,r1a2_4,r1a2_5,r1a2_6,VSS bus=true}
C {sg13g2_pr/rppd.sym} 420 120 0 0 {name=R1A2[0:6] model=rppd spiceprefix=X w=1u l=200u m=1 b=0 body=VSS value=""}
C {lab_pin.sym} 420 60 0 0 {name=l40 lab=A2,r1a2_1,r1a2_2,r1a2_3,r1a2_4,r1a2_5,r1a2_6}
C {lab_pin.sym} 420 180 0 0 {name=l41 lab=r1a2_1,r1a2_2,r1a2_3,r1a2_4,r1a2_5,r1a2_6,VSS}
T {R1A} 520 100 0 0 0.2 0.2 {}

N 600 -140 600 210 {lab=qa2}
N 560 240 540 240 {lab=qa2}
N 540 240 540 190 {lab=qa2}
N 540 190 600 190 {lab=qa2}
N 600 240 600 270 {lab=VSS}
N 600 270 600 420 {lab=VSS}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R0A[0:1] model=rppd spiceprefix=X w=1u l=83.1u m=1 b=0 body=VSS value=""}
C {lab_pin.sym} 600 -230 0 0 {name=l66 lab=A2,r0a_1}
C {lab_pin.sym} 600 -170 0 0 {name=l67 lab=r0a_1,qa2}
C {sg13g2_pr/npn13G2.sym} 580 240 0 0 {name=Q2A[255:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_wire.sym} 600 -100 3 0 {name=l15 lab=qa2}
T {two segments as drawn; zero
slope of R1A I_A near 42 C,
trimmed to VREF's slope} 620 -140 0 0 0.2 0.2 {}
T {8 x N1} 630 290 0 0 0.2 0.2 {}

N 880 -570 880 -640 {lab=VDD}
N 880 -540 880 -570 {lab=VDD}
N 880 -510 880 -410 {lab=dpi1}
N 840 -540 840 -470 {lab=GA}
N 880 -380 960 -380 {lab=VDD}
N 960 -380 960 -640 {lab=VDD}
N 840 -380 840 -310 {lab=CASP}
N 880 -350 880 -290 {lab=B1}
N 880 -290 2120 -290 {lab=B1}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -540 0 0 {name=MPI1 model=sg13_lv_pmos spiceprefix=X w=40u l=2.33u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -380 0 0 {name=MCI1 model=sg13_lv_pmos spiceprefix=X w=120u l=4u ng=12 m=1}
C {lab_wire.sym} 880 -490 3 0 {name=l16 lab=dpi1}
T {3 units of I_A into Q1B,
lowers x_B; short L keeps
the gate line light, its
matching only tilts x_B} 970 -580 0 0 0.2 0.2 {}
T {cascode at the
units' density} 970 -410 0 0 0.2 0.2 {}

N 1220 -570 1220 -640 {lab=VDD}
N 1220 -540 1220 -570 {lab=VDD}
N 1220 -510 1220 -410 {lab=dpi2}
N 1180 -540 1180 -470 {lab=GA}
N 1220 -380 1300 -380 {lab=VDD}
N 1300 -380 1300 -640 {lab=VDD}
N 1180 -380 1180 -310 {lab=CASP}
N 1220 -350 1220 0 {lab=qb2}
N 1220 0 1560 0 {lab=qb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -540 0 0 {name=MPI2 model=sg13_lv_pmos spiceprefix=X w=40u l=2.33u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -380 0 0 {name=MCI2 model=sg13_lv_pmos spiceprefix=X w=120u l=4u ng=12 m=1}
C {lab_wire.sym} 1220 -490 3 0 {name=l17 lab=dpi2}
T {3 units of I_A into Q2B;
short L as in MPI1} 1310 -570 0 0 0.2 0.2 {}
T {cascode at the
units' density} 1310 -410 0 0 0.2 0.2 {}

N 1720 -570 1720 -640 {lab=VDD}
N 1720 -540 1720 -570 {lab=VDD}
N 1720 -510 1720 -410 {lab=dpb2}
N 1680 -540 1680 -470 {lab=GB}
N 1720 -380 1800 -380 {lab=VDD}
N 1800 -380 1800 -640 {lab=VDD}
N 1680 -380 1680 -310 {lab=CASP}
N 1720 -350 1720 -260 {lab=B2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -540 0 0 {name=MPB2 model=sg13_lv_pmos spiceprefix=X w=40u l=7u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -380 0 0 {name=MCB2 model=sg13_lv_pmos spiceprefix=X w=40u l=4u ng=4 m=1}
C {lab_wire.sym} 1720 -490 3 0 {name=l18 lab=dpb2}
T {unit} 1810 -570 0 0 0.2 0.2 {}
T {cascode} 1810 -410 0 0 0.2 0.2 {}

N 2120 -570 2120 -640 {lab=VDD}
N 2120 -540 2120 -570 {lab=VDD}
N 2120 -510 2120 -410 {lab=dpb1}
N 2080 -540 2080 -470 {lab=GB}
N 2120 -380 2200 -380 {lab=VDD}
N 2200 -380 2200 -640 {lab=VDD}
N 2080 -380 2080 -310 {lab=CASP}
N 2120 -350 2120 -290 {lab=B1}
N 2120 -290 2120 -260 {lab=B1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -540 0 0 {name=MPB1 model=sg13_lv_pmos spiceprefix=X w=40u l=7u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -380 0 0 {name=MCB1 model=sg13_lv_pmos spiceprefix=X w=40u l=4u ng=4 m=1}
C {lab_wire.sym} 2120 -490 3 0 {name=l19 lab=dpb1}
T {unit} 2210 -570 0 0 0.2 0.2 {}
T {cascode} 2210 -410 0 0 0.2 0.2 {}

N 1560 -140 1560 0 {lab=qb2}
N 1560 0 1560 210 {lab=qb2}
N 1520 240 1500 240 {lab=qb2}
N 1500 240 1500 190 {lab=qb2}
N 1500 190 1560 190 {lab=qb2}
N 1560 240 1560 270 {lab=VSS}
N 1560 270 1560 420 {lab=VSS}
C {sg13g2_pr/rppd.sym} 1560 -200 0 0 {name=R0B[0:1] model=rppd spiceprefix=X w=1u l=88.8u m=1 b=0 body=VSS value=""}
C {lab_pin.sym} 1560 -230 0 0 {name=l68 lab=B2,r0b_1}
C {lab_pin.sym} 1560 -170 0 0 {name=l69 lab=r0b_1,qb2}
C {sg13g2_pr/npn13G2.sym} 1540 240 0 0 {name=Q2B[255:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_wire.sym} 1560 -100 3 0 {name=l20 lab=qb2}
T {two segments as drawn; zero slope
of R1B I_B at 42 C; Vbe_B sits higher} 1300 -210 0 0 0.2 0.2 {}
T {8 x N1} 1610 290 0 0 0.2 0.2 {}

N 1720 -180 1720 -150 {lab=B2,r1b2_1,r1b2_2,r1b2_3,r1b2_4,r1b2_5,r1b2_6 bus=true}
N 1720 -90 1720 -60 {lab=r1b2_1,r1b2_2,r1b2_3,r1b2_4,r1b2_5,r1b2_6,VSS bus=true}
C {sg13g2_pr/rppd.sym} 1720 -120 0 0 {name=R1B2[0:6] model=rppd spiceprefix=X w=1u l=200u m=1 b=0 body=VSS value=""}
C {lab_pin.sym} 1720 -180 2 0 {name=l42 lab=B2,r1b2_1,r1b2_2,r1b2_3,r1b2_4,r1b2_5,r1b2_6}
C {lab_pin.sym} 1720 -60 2 0 {name=l43 lab=r1b2_1,r1b2_2,r1b2_3,r1b2_4,r1b2_5,r1b2_6,VSS}
T {R1B, 7 units} 1820 -140 0 0 0.2 0.2 {}

N 2120 60 2120 90 {lab=B1,r1b1_1,r1b1_2,r1b1_3,r1b1_4,r1b1_5,r1b1_6 bus=true}
N 2120 150 2120 180 {lab=r1b1_1,r1b1_2,r1b1_3,r1b1_4,r1b1_5,r1b1_6,VSS bus=true}
C {sg13g2_pr/rppd.sym} 2120 120 0 0 {name=R1B1[0:6] model=rppd spiceprefix=X w=1u l=200u m=1 b=0 body=VSS value=""}
C {lab_pin.sym} 2120 60 0 0 {name=l44 lab=B1,r1b1_1,r1b1_2,r1b1_3,r1b1_4,r1b1_5,r1b1_6}
C {lab_pin.sym} 2120 180 0 0 {name=l45 lab=r1b1_1,r1b1_2,r1b1_3,r1b1_4,r1b1_5,r1b1_6,VSS}
T {R1B} 2220 100 0 0 0.2 0.2 {}

N 2320 -260 2320 210 {lab=B1}
N 2280 240 2260 240 {lab=B1}
N 2260 240 2260 190 {lab=B1}
N 2260 190 2320 190 {lab=B1}
N 2320 240 2320 270 {lab=VSS}
N 2320 270 2320 420 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2300 240 0 0 {name=Q1B[31:0] model=npn13G2 spiceprefix=X Nx=1}
T {separate instances,
each draws its own IS} 2330 280 0 0 0.2 0.2 {}

N 2500 -260 2500 210 {lab=B1}
N 2460 240 2440 240 {lab=VSS}
N 2440 240 2440 320 {lab=VSS}
N 2440 320 2500 320 {lab=VSS}
N 2500 240 2500 270 {lab=VSS}
N 2500 270 2500 420 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2480 240 0 0 {name=QLB[35:0] model=npn13G2 spiceprefix=X Nx=10}
T {leak dummies, as QLA} 2510 300 0 0 0.2 0.2 {}

N 2820 -570 2820 -640 {lab=VDD}
N 2820 -540 2820 -570 {lab=VDD}
N 2820 -510 2820 -410 {lab=dps}
N 2780 -540 2780 -470 {lab=GB}
N 2820 -380 2900 -380 {lab=VDD}
N 2900 -380 2900 -640 {lab=VDD}
N 2780 -380 2780 -310 {lab=CASP}
N 2820 -350 2820 0 {lab=nin2}
N 2820 0 2820 30 {lab=nin2}
N 2760 0 2820 0 {lab=nin2}
N 2760 0 2760 60 {lab=nin2}
N 2760 60 2780 60 {lab=nin2}
N 2820 60 2860 60 {lab=VSS}
N 2820 90 2820 140 {lab=nin}
N 2820 140 2820 170 {lab=nin}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -540 0 0 {name=MPS model=sg13_lv_pmos spiceprefix=X w=50u l=7u ng=5 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -380 0 0 {name=MCS model=sg13_lv_pmos spiceprefix=X w=50u l=4u ng=5 m=1}
C {lab_wire.sym} 2820 -490 3 0 {name=l33 lab=dps}
T {b = 5/4, into the sink;
b/a = 5/8 cancels
the bows} 2910 -580 0 0 0.2 0.2 {}
T {cascode} 2910 -410 0 0 0.2 0.2 {}

N 2780 200 2760 200 {lab=nin}
N 2760 200 2760 140 {lab=nin}
N 2760 140 2820 140 {lab=nin}
N 2820 140 3060 140 {lab=nin}
N 3060 140 3060 200 {lab=nin}
N 3060 200 3080 200 {lab=nin}
N 2820 200 2820 230 {lab=VSS}
N 2820 230 2820 420 {lab=VSS}
N 3120 200 3120 230 {lab=VSS}
N 3120 230 3120 420 {lab=VSS}
N 3120 90 3120 170 {lab=ns}
N 3120 60 3240 60 {lab=VSS}
N 3240 60 3240 420 {lab=VSS}
N 3000 60 3080 60 {lab=nin2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=32u l=40u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 200 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=32u l=40u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 60 0 0 {name=MNC model=sg13_lv_nmos spiceprefix=X w=20u l=10u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 60 0 0 {name=MNCI model=sg13_lv_nmos spiceprefix=X w=20u l=10u ng=2 m=1}
C {lab_pin.sym} 2860 60 2 0 {name=l60 lab=VSS}
C {lab_pin.sym} 3000 60 0 0 {name=l61 lab=nin2}
C {lab_wire.sym} 2820 -100 3 0 {name=l62 lab=nin2}
C {lab_wire.sym} 2950 140 0 0 {name=l34 lab=nin}
C {lab_wire.sym} 3120 110 3 0 {name=l35 lab=ns}
T {sink input, 1280 um2 for 0.5 % of VREF;
W/L low enough for VREF headroom} 2840 250 0 0 0.2 0.2 {}
T {sink output} 3140 250 0 0 0.2 0.2 {}
T {input cascode as MNC, so MN1's drain
sits at MN2's; L 10 um keeps ns within
2 mV of nin over temperature} 2480 -60 0 0 0.2 0.2 {}
T {output cascode} 2900 0 0 0 0.2 0.2 {}

N 3120 -570 3120 -640 {lab=VDD}
N 3120 -540 3120 -570 {lab=VDD}
N 3120 -510 3120 -410 {lab=dpo}
N 3120 -380 3200 -380 {lab=VDD}
N 3200 -380 3200 -640 {lab=VDD}
N 3080 -380 3080 -310 {lab=CASP}
N 3120 -350 3120 -260 {lab=VREF}
N 3120 -260 3120 30 {lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -540 0 0 {name=MPO model=sg13_lv_pmos spiceprefix=X w=80u l=7u ng=8 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -380 0 0 {name=MCO model=sg13_lv_pmos spiceprefix=X w=80u l=4u ng=8 m=1}
C {lab_pin.sym} 3080 -540 0 0 {name=l36 lab=GA}
C {lab_wire.sym} 3120 -490 3 0 {name=l37 lab=dpo}
N 3260 -260 3260 -230 {lab=VREF}
N 3260 -200 3290 -200 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -200 0 0 {name=MLO model=sg13_lv_pmos spiceprefix=X w=10u l=1u ng=2 m=1}
C {lab_pin.sym} 3220 -200 0 0 {name=l63 lab=VREF}
C {lab_pin.sym} 3260 -170 2 0 {name=l64 lab=VREF}
C {lab_pin.sym} 3290 -200 2 0 {name=l65 lab=VDD}
T {leak dummy: its p+ junctions bring
VREF's leak to twice A2's at 125 C} 3300 -240 0 0 0.2 0.2 {}
T {a = 2,
sources into VREF} 3210 -570 0 0 0.2 0.2 {}
T {cascode} 3210 -410 0 0 0.2 0.2 {}

N 3120 -260 3460 -260 {lab=VREF}
N 3340 -150 3340 -120 {lab=VREF,rout_1,rout_2,rout_3,rout_4 bus=true}
N 3340 -60 3340 -30 {lab=rout_1,rout_2,rout_3,rout_4,rout_tail bus=true}
C {sg13g2_pr/rppd.sym} 3340 -90 0 0 {name=ROUT[0:4] model=rppd spiceprefix=X w=1u l=200u m=1 b=0 body=VSS value=""}
C {lab_pin.sym} 3340 -150 2 0 {name=l46 lab=VREF,rout_1,rout_2,rout_3,rout_4}
C {lab_pin.sym} 3340 -30 2 0 {name=l47 lab=rout_1,rout_2,rout_3,rout_4,rout_tail}
T {R_out, sets VREF} 3460 -110 0 0 0.2 0.2 {}
N 3340 170 3340 200 {lab=rout_tail}
N 3340 260 3340 420 {lab=VSS}
C {sg13g2_pr/rppd.sym} 3340 230 0 0 {name=ROUT_TAIL model=rppd spiceprefix=X w=1u l=21u m=1 b=0 body=VSS value=""}
C {lab_pin.sym} 3340 170 2 0 {name=l48 lab=rout_tail}
T {part unit,
VREF 550 mV
at typ} 3460 215 0 0 0.2 0.2 {}