v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell, CR 2.0, PR 0.7} -300 -420 0 0 0.4 0.4 {}
T {access 0.30/0.13: the unit of both ratios} -420 20 0 0 0.2 0.2 {}
T {pull-up 0.21/0.13: PR 0.7, weak enough for the access device to win a write} -60 -200 0 0 0.2 0.2 {}
T {pull-down 0.60/0.13: CR 2.0 holds the low node down against the access device in a read} -60 60 0 0 0.2 0.2 {}
T {access 0.30/0.13: the unit of both ratios} 400 20 0 0 0.2 0.2 {}
C {iopin.sym} -400 -340 0 1 {name=p1 lab=BL}
C {iopin.sym} -400 -320 0 1 {name=p2 lab=BLB}
C {iopin.sym} -400 -300 0 1 {name=p3 lab=WL}
C {iopin.sym} -400 -280 0 1 {name=p4 lab=Q}
C {iopin.sym} -400 -260 0 1 {name=p5 lab=QB}
C {iopin.sym} -400 -240 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 -220 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -50 0 0 {name=MAXL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -80 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -270 -50 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -230 -20 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -230 -50 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=MPUL l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -120 -100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -80 -70 0 1 {name=l7 lab=Q}
C {lab_pin.sym} -80 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MPDL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l9 lab=Q}
C {lab_pin.sym} -120 0 0 0 {name=l10 lab=QB}
C {lab_pin.sym} -80 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPUR l=0.13u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 220 -70 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 220 -100 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MPDR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -50 0 0 {name=MAXR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -80 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 330 -50 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 370 -20 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 370 -50 0 1 {name=l24 lab=VSS}
