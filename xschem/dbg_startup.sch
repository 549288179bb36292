v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -240 1000 -240 {lab=VDD}
N -200 240 1000 240 {lab=VSS}
N -120 -120 -20 -120 {lab=SENSE}
N 20 -240 20 -150 {lab=VDD}
N 20 -150 20 -120 {lab=VDD}
N 20 -90 20 70 {lab=x}
N 20 130 20 240 {lab=VSS}
N 20 0 380 0 {lab=x}
N 180 0 180 30 {lab=x}
N 180 90 180 240 {lab=VSS}
N 380 0 380 120 {lab=x}
N 380 120 420 120 {lab=x}
N 420 -120 380 -120 {lab=VSS}
N 460 -240 460 -150 {lab=VDD}
N 460 -150 460 -120 {lab=VDD}
N 460 -90 460 90 {lab=y}
N 460 120 460 150 {lab=VSS}
N 460 150 460 240 {lab=VSS}
N 460 0 780 0 {lab=y}
N 780 0 780 120 {lab=y}
N 780 120 820 120 {lab=y}
N 860 90 860 0 {lab=KICK}
N 860 0 1000 0 {lab=KICK}
N 860 120 860 150 {lab=VSS}
N 860 150 860 240 {lab=VSS}
C {iopin.sym} -200 -240 2 0 {name=p1 lab=VDD}
C {iopin.sym} -200 240 2 0 {name=p2 lab=VSS}
C {ipin.sym} -120 -120 0 0 {name=p3 lab=SENSE}
C {opin.sym} 1000 0 0 0 {name=p4 lab=KICK}
C {lab_pin.sym} 380 -120 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} 300 0 0 0 {name=l2 lab=x}
C {lab_wire.sym} 700 0 0 0 {name=l3 lab=y}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MS model=sg13_lv_pmos spiceprefix=X w=5u l=7u ng=1 m=1}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=RS model=rppd spiceprefix=X w=0.5u l=2270u m=1 b=0 body=VSS value=""}
C {capa.sym} 180 60 0 0 {name=CWX value=5f m=1}
T {sense copy,
1/8 of a mirror unit} 110 -150 0 0 0.2 0.2 {}
T {releases near 0.65 of the
running current at -40 C,
where the junctions already
give mV of drive} -200 60 0 0 0.2 0.2 {}
T {estimated wire load} 200 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 440 -120 0 0 {name=MU model=sg13_lv_pmos spiceprefix=X w=0.5u l=100u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 120 0 0 {name=MD model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
T {weak pull-up,
about 0.17 uA} 560 -150 0 0 0.2 0.2 {}
T {detector} 560 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MK model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
T {kick,
pulls the gate line low} 960 110 0 0 0.2 0.2 {}
