v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Word line driver} -300 -300 0 0 0.4 0.4 {}
T {6u in three 2u fingers, to fit the 2.83 um row pitch: about 120 ps rise into the row of 16 slices at ss_cold, from an inv_4} 40 -130 0 0 0.2 0.2 {}
T {Bulk on VDD, since the source moves between VWLR and VDD} 40 -110 0 0 0.2 0.2 {}
T {1u: holds WL low against bitline coupling, small load on the decoder} 40 20 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=WLB}
C {iopin.sym} -300 -220 0 1 {name=p2 lab=WL}
C {iopin.sym} -300 -200 0 1 {name=p3 lab=VWLD}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 -160 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPU l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VWLD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=WLB}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=WL}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=WL}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=WLB}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
