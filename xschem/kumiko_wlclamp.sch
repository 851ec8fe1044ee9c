v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Word line clamp} -300 -300 0 0 0.4 0.4 {}
T {0.5u: sized to hold WL below 30 mV in power-down at ff_hot, small load in a read} 40 -130 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=WL}
C {iopin.sym} -300 -220 0 1 {name=p2 lab=CLAMP}
C {iopin.sym} -300 -200 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=WL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLAMP}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
