v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Periphery header, four pMOS segments} -300 -300 0 0 0.4 0.4 {}
T {4u trickle: limits inrush while VDDP ramps from 0 V} 40 -140 0 0 0.2 0.2 {}
T {50u each: sized for VDDP droop within 50 mV at the precharge after a write} 240 -140 0 0 0.2 0.2 {}
T {Bulks on VDD, so an off segment has no forward junction} 240 -120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -220 0 1 {name=p2 lab=VDDP}
C {iopin.sym} -300 -200 0 1 {name=p3 lab=HDR_N3}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=HDR_N2}
C {iopin.sym} -300 -160 0 1 {name=p5 lab=HDR_N1}
C {iopin.sym} -300 -140 0 1 {name=p6 lab=HDR_N0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MSEG0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=HDR_N0}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MSEG1 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -80 0 0 {name=l6 lab=HDR_N1}
C {lab_pin.sym} 220 -50 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 220 -80 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=MSEG2 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -80 0 0 {name=l10 lab=HDR_N2}
C {lab_pin.sym} 420 -50 0 1 {name=l11 lab=VDDP}
C {lab_pin.sym} 420 -80 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MSEG3 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -80 0 0 {name=l14 lab=HDR_N3}
C {lab_pin.sym} 620 -50 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 620 -80 0 1 {name=l16 lab=VDD}
