v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equaliser} -300 -300 0 0 0.4 0.4 {}
T {0.8u: sized to bring a 16-cell bitline within 20 mV in 1 ns at ss_cold} 40 -130 0 0 0.2 0.2 {}
T {0.8u: same size, so the pull-ups stay matched} 240 -130 0 0 0.2 0.2 {}
T {0.8u: shorts what is left of the split after a read} 40 20 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=BL}
C {iopin.sym} -300 -220 0 1 {name=p2 lab=BLB}
C {iopin.sym} -300 -200 0 1 {name=p3 lab=PCHB}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPBL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=PCHB}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPBLB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=PCHB}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MPEQ l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=PCHB}
C {lab_pin.sym} 20 80 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=VDDP}
