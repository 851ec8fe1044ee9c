v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier behind pMOS isolation} -300 -450 0 0 0.4 0.4 {}
T {2u nMOS pair: offset sigma about 11 mV from the kit A_VT, inside 15 mV} 50 -20 0 0 0.2 0.2 {}
T {1u pMOS: acts only after the nMOS pair has split} 50 -170 0 0 0.2 0.2 {}
T {1u isolation: OUT tracks BL before SAE, cut off at SAE} 50 -320 0 0 0.2 0.2 {}
T {2u tail: sized to resolve 100 mV in 200 ps at ss_cold} 150 130 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=BL}
C {iopin.sym} -300 -380 0 1 {name=p2 lab=BLB}
C {iopin.sym} -300 -360 0 1 {name=p3 lab=SAE}
C {iopin.sym} -300 -340 0 1 {name=p4 lab=OUT}
C {iopin.sym} -300 -320 0 1 {name=p5 lab=OUTB}
C {iopin.sym} -300 -300 0 1 {name=p6 lab=VDDP}
C {iopin.sym} -300 -280 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=OUTB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=OUTB}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l13 lab=VDDP}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 220 -120 0 1 {name=l15 lab=OUTB}
C {lab_pin.sym} 220 -150 0 1 {name=l16 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MISL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=BL}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=SAE}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MISR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 180 -300 0 0 {name=l22 lab=SAE}
C {lab_pin.sym} 220 -270 0 1 {name=l23 lab=OUTB}
C {lab_pin.sym} 220 -300 0 1 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MTAIL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 80 150 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 120 180 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 120 150 0 1 {name=l28 lab=VSS}
