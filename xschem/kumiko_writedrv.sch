v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver, two nMOS stacks} -300 -300 0 0 0.4 0.4 {}
T {1.5u stacks: sized for a bitline below 100 mV 0.5 ns after WDE at ss_cold} 40 -190 0 0 0.2 0.2 {}
T {DINB over WDE pulls BL low to write a 0} 40 -170 0 0 0.2 0.2 {}
T {DIN over WDE pulls BLB low to write a 1} 240 -170 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=BL}
C {iopin.sym} -300 -220 0 1 {name=p2 lab=BLB}
C {iopin.sym} -300 -200 0 1 {name=p3 lab=DIN}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=DINB}
C {iopin.sym} -300 -160 0 1 {name=p5 lab=WDE}
C {iopin.sym} -300 -140 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MDBL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=DINB}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=NBL}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MEBL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=NBL}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=WDE}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MDBLB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=DIN}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=NBLB}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MEBLB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=NBLB}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=WDE}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
