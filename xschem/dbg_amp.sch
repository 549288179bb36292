v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -280 1460 -280 {lab=VDD}
N -200 300 1460 300 {lab=VSS}
N -120 0 20 0 {lab=IB}
N 20 0 20 50 {lab=IB}
N -20 80 -40 80 {lab=IB}
N -40 80 -40 0 {lab=IB}
N 20 80 90 80 {lab=VSS}
N 90 80 90 300 {lab=VSS}
N 20 110 20 150 {lab=ibl}
N 20 150 20 170 {lab=ibl}
N -20 200 -40 200 {lab=ibl}
N -40 200 -40 150 {lab=ibl}
N -40 150 20 150 {lab=ibl}
N 20 200 20 230 {lab=VSS}
N 20 230 20 300 {lab=VSS}
N 20 150 310 150 {lab=ibl}
N 310 150 310 200 {lab=ibl}
N 310 150 960 150 {lab=ibl}
N 960 150 960 160 {lab=ibl}
N 960 220 960 230 {lab=ibs}
N 960 230 1080 230 {lab=ibs}
N 820 230 960 230 {lab=ibs}
N 820 290 820 300 {lab=VSS}
N 350 200 350 230 {lab=VSS}
N 350 230 350 300 {lab=VSS}
N 350 170 350 120 {lab=tail}
N 220 70 220 120 {lab=tail}
N 480 70 480 120 {lab=tail}
N 220 120 480 120 {lab=tail}
N 140 40 180 40 {lab=INN}
N 520 40 560 40 {lab=INP}
N 220 40 300 40 {lab=VSS}
N 480 40 400 40 {lab=VSS}
N 220 -130 220 -160 {lab=VDD}
N 220 -160 220 -280 {lab=VDD}
N 480 -130 480 -160 {lab=VDD}
N 480 -160 480 -280 {lab=VDD}
N 220 -100 220 -70 {lab=d1}
N 220 -70 220 10 {lab=d1}
N 180 -130 180 -70 {lab=d1}
N 520 -130 520 -70 {lab=d1}
N 180 -70 520 -70 {lab=d1}
N 480 -100 480 -20 {lab=out1}
N 480 -20 480 10 {lab=out1}
N 480 -20 1080 -20 {lab=out1}
N 640 -20 640 10 {lab=out1}
N 640 70 640 300 {lab=VSS}
N 780 -20 780 -30 {lab=out1}
N 780 -90 780 -160 {lab=cz}
N 780 -220 780 -240 {lab=OUT}
N 780 -240 1040 -240 {lab=OUT}
N 1040 -240 1040 60 {lab=OUT}
N 1040 60 1120 60 {lab=OUT}
N 1120 -20 1120 -50 {lab=VDD}
N 1120 -50 1120 -280 {lab=VDD}
N 1120 10 1120 60 {lab=OUT}
N 1120 60 1120 100 {lab=OUT}
N 1120 60 1460 60 {lab=OUT}
N 1420 60 1420 80 {lab=OUT}
N 1420 140 1420 300 {lab=VSS}
N 1380 -280 1380 -150 {lab=VDD}
N 1380 -90 1380 60 {lab=OUT}
N 1380 -120 1420 -120 {lab=VSS}
N 1080 130 1040 130 {lab=IB}
N 1120 130 1180 130 {lab=VSS}
N 1180 130 1180 300 {lab=VSS}
N 1120 160 1120 200 {lab=s6}
N 1120 230 1120 260 {lab=VSS}
N 1120 260 1120 300 {lab=VSS}
C {iopin.sym} -200 -280 2 0 {name=p1 lab=VDD}
C {iopin.sym} -200 300 2 0 {name=p2 lab=VSS}
C {ipin.sym} 560 40 2 0 {name=p3 lab=INP}
C {ipin.sym} 140 40 0 0 {name=p4 lab=INN}
C {opin.sym} 1460 60 0 0 {name=p5 lab=OUT}
C {ipin.sym} -120 0 0 0 {name=p6 lab=IB}
C {lab_pin.sym} 1040 130 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 300 40 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 400 40 0 0 {name=l3 lab=VSS}
C {lab_wire.sym} 110 150 0 0 {name=l4 lab=ibl}
C {lab_wire.sym} 300 120 0 0 {name=l5 lab=tail}
C {lab_wire.sym} 300 -70 0 0 {name=l6 lab=d1}
C {lab_wire.sym} 700 -20 0 0 {name=l7 lab=out1}
C {lab_wire.sym} 780 -150 3 0 {name=l8 lab=cz}
C {lab_wire.sym} 1120 185 3 1 {name=l9 lab=s6}
C {lab_wire.sym} 880 230 0 0 {name=l10 lab=ibs}
C {lab_pin.sym} 1340 -120 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 1420 -120 2 0 {name=l12 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MBC model=sg13_lv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB model=sg13_lv_nmos spiceprefix=X w=4u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 200 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X w=2u l=10u ng=1 m=1}
T {stacked diode,
biases the sink cascode} -200 60 0 0 0.2 0.2 {}
T {bias diode} -160 190 0 0 0.2 0.2 {}
T {tail at half the bias} 420 190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=20u l=40u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 1 {name=M2 model=sg13_lv_nmos spiceprefix=X w=20u l=40u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -130 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=5u l=20u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -130 0 1 {name=M4 model=sg13_lv_pmos spiceprefix=X w=5u l=20u ng=1 m=1}
T {input pair, 800 um2 for 0.2 mV sigma;
long, so the tail sits low enough
for out1 when cold} 110 240 0 0 0.2 0.2 {}
T {loads, vsg must stay
below VDD - Vbe when cold} 240 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -20 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=30u l=5u ng=6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 130 0 0 {name=M6C model=sg13_lv_nmos spiceprefix=X w=24u l=10u ng=6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 230 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=24u l=10u ng=6 m=1}
T {second stage from VDD, W/L 24 times
the load's at a sixteenth of 24 fingers'
gate area, so out1 slews at power-up} 1200 -50 0 0 0.2 0.2 {}
T {sink cascode; without it the sink's gds
sets the gate line's supply ripple} 1200 160 0 0 0.2 0.2 {}
T {second stage sink,
6 fingers of the bias diode} 1200 210 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 960 190 0 0 {name=RD model=rppd spiceprefix=X w=0.5u l=1000u m=1 b=0 body=VSS value=""}
C {sg13g2_pr/cap_cmim.sym} 820 260 0 0 {name=CD model=cap_cmim spiceprefix=X w=40u l=40u m=1}
T {delays the sinks' bias
so the first stage
takes control first} 830 160 0 0 0.2 0.2 {}
T {with RD, about 0.5 us} 690 245 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -120 0 0 {name=MCL model=sg13_lv_nmos spiceprefix=X w=5u l=1u ng=1 m=1}
T {gate-line clamp, catches the overshoot
at power-up; while running OUT sits up to
0.17 V below INP, under its threshold,
so it draws at most 0.22 nA (slow_cold)} 1140 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 780 -60 0 0 {name=CC model=cap_cmim spiceprefix=X w=82u l=82u m=1}
C {sg13g2_pr/rppd.sym} 780 -190 0 0 {name=RZ model=rppd spiceprefix=X w=1u l=300u m=1 b=0 body=VSS value=""}
T {miller cap, 10 pF} 640 -110 0 0 0.2 0.2 {}
T {nulling resistor,
phase margin back
above 45 deg} 640 -220 0 0 0.2 0.2 {}

C {capa.sym} 640 40 0 0 {name=CW1 value=5f m=1}
C {capa.sym} 1420 110 0 0 {name=CWO value=20f m=1}
T {estimated wire load} 660 60 0 0 0.2 0.2 {}
T {estimated
wire load} 1440 150 0 0 0.2 0.2 {}
