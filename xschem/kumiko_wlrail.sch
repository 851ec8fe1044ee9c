v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Underdriven word line rail, wake boost and rail select} -300 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -340 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -320 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 -300 0 1 {name=p3 lab=RAIL_EN}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=WLS_EN}
C {iopin.sym} -300 -260 0 1 {name=p5 lab=TRIM1}
C {iopin.sym} -300 -240 0 1 {name=p6 lab=TRIM0}
C {iopin.sym} -300 -220 0 1 {name=p7 lab=WRITE}
C {iopin.sym} -300 -200 0 1 {name=p8 lab=VWLD}
C {iopin.sym} -300 -180 0 1 {name=p9 lab=VWLR}
T {Main divider, always on in ACTIVE} 0 -480 0 0 0.2 0.2 {}
T {MDIVS 2u: always-on copy of the boost switch, so both dividers keep one ratio} 0 -460 0 0 0.2 0.2 {}
T {MDIV 1.65/0.325: about 4.7k with MDIVS, 119 mV below VDD at 4 units at tt; long for matching} 0 -440 0 0 0.2 0.2 {}
T {0.3/5.7 units: about 6 uA each in saturation, 4x the area of 0.15/2.7 for a tighter level} 0 -420 0 0 0.2 0.2 {}
T {1u switches: a few mV of the leg drop} 0 -400 0 0 0.2 0.2 {}
T {RAIL_EN in series with every leg, so power-down stops all bleed at any code} 0 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MDIVS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=lMDIVSt lab=VDD}
C {lab_pin.sym} -20 -250 0 0 {name=lMDIVSg lab=VSS}
C {lab_pin.sym} 20 -220 0 1 {name=lMDIVSs lab=DIVT}
C {lab_pin.sym} 20 -250 0 1 {name=lMDIVSb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MDIV l=0.325u w=1.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=lMDIVt lab=DIVT}
C {lab_pin.sym} -20 -100 0 0 {name=lMDIVg lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=lMDIVs lab=VWLR}
C {lab_pin.sym} 20 -100 0 1 {name=lMDIVb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MBLEED0A l=5.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=lMBLEED0At lab=VWLR}
C {lab_pin.sym} 180 -100 0 0 {name=lMBLEED0Ag lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=lMBLEED0As lab=LEG0}
C {lab_pin.sym} 220 -100 0 1 {name=lMBLEED0Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MBLEED0B l=5.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=lMBLEED0Bt lab=VWLR}
C {lab_pin.sym} 380 -100 0 0 {name=lMBLEED0Bg lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=lMBLEED0Bs lab=LEG0}
C {lab_pin.sym} 420 -100 0 1 {name=lMBLEED0Bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MBLEED1 l=5.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=lMBLEED1t lab=VWLR}
C {lab_pin.sym} 580 -100 0 0 {name=lMBLEED1g lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=lMBLEED1s lab=LEG1}
C {lab_pin.sym} 620 -100 0 1 {name=lMBLEED1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MBLEED2A l=5.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=lMBLEED2At lab=VWLR}
C {lab_pin.sym} 780 -100 0 0 {name=lMBLEED2Ag lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=lMBLEED2As lab=LEG2}
C {lab_pin.sym} 820 -100 0 1 {name=lMBLEED2Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MBLEED2B l=5.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=lMBLEED2Bt lab=VWLR}
C {lab_pin.sym} 980 -100 0 0 {name=lMBLEED2Bg lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=lMBLEED2Bs lab=LEG2}
C {lab_pin.sym} 1020 -100 0 1 {name=lMBLEED2Bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MEN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=lMEN0t lab=LEG0}
C {lab_pin.sym} 280 50 0 0 {name=lMEN0g lab=RAIL_EN}
C {lab_pin.sym} 320 80 0 1 {name=lMEN0s lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=lMEN0b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MTRIM0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=lMTRIM0t lab=LEG1}
C {lab_pin.sym} 580 50 0 0 {name=lMTRIM0g lab=TRIM0}
C {lab_pin.sym} 620 80 0 1 {name=lMTRIM0s lab=LEG1S}
C {lab_pin.sym} 620 50 0 1 {name=lMTRIM0b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=lMEN1t lab=LEG1S}
C {lab_pin.sym} 580 200 0 0 {name=lMEN1g lab=RAIL_EN}
C {lab_pin.sym} 620 230 0 1 {name=lMEN1s lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=lMEN1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MTRIM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=lMTRIM1t lab=LEG2}
C {lab_pin.sym} 880 50 0 0 {name=lMTRIM1g lab=TRIM1}
C {lab_pin.sym} 920 80 0 1 {name=lMTRIM1s lab=LEG2S}
C {lab_pin.sym} 920 50 0 1 {name=lMTRIM1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=lMEN2t lab=LEG2S}
C {lab_pin.sym} 880 200 0 0 {name=lMEN2g lab=RAIL_EN}
C {lab_pin.sym} 920 230 0 1 {name=lMEN2s lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=lMEN2b lab=VSS}
T {3 pF: holds the rail between reads; the sense-enable chain's kick returns a read's word line charge; it lies over other circuits} 1240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CDEC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=lCDECt lab=VWLR}
C {lab_pin.sym} 1200 -70 0 1 {name=lCDECb lab=VSS}
T {Wake boost: the main divider scaled by 5 (same ratio, so the same level at every code),} 1500 -480 0 0 0.2 0.2 {}
T {on from RAIL_EN until about 4 to 6 ns after WLS_EN, so it also returns the charge that VWLD takes at E3} 1500 -460 0 0 0.2 0.2 {}
T {MBDIVS 5 x 2u and MBDIV 5 x 1.65/0.325: the main pull-up five times, switched at its VDD end} 1500 -440 0 0 0.2 0.2 {}
T {MBSW 1.5u at the top of each leg: the long bleed channels never charge from VWLR at release} 1500 -420 0 0 0.2 0.2 {}
T {Boost legs 5 x 2, 1 and 2 units with 5 x 1u switches, so the leg drop matches the main legs} 1500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=MBDIVS l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=lMBDIVSt lab=VDD}
C {lab_pin.sym} 1480 -250 0 0 {name=lMBDIVSg lab=BOOST_N}
C {lab_pin.sym} 1520 -220 0 1 {name=lMBDIVSs lab=BDIVT}
C {lab_pin.sym} 1520 -250 0 1 {name=lMBDIVSb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MBDIV l=0.325u w=8.25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=lMBDIVt lab=BDIVT}
C {lab_pin.sym} 1480 -100 0 0 {name=lMBDIVg lab=VSS}
C {lab_pin.sym} 1520 -70 0 1 {name=lMBDIVs lab=VWLR}
C {lab_pin.sym} 1520 -100 0 1 {name=lMBDIVb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -250 0 0 {name=MBSW0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 1 {name=lMBSW0t lab=VWLR}
C {lab_pin.sym} 1680 -250 0 0 {name=lMBSW0g lab=BOOST_N}
C {lab_pin.sym} 1720 -220 0 1 {name=lMBSW0s lab=BTOP0}
C {lab_pin.sym} 1720 -250 0 1 {name=lMBSW0b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MBBLEED0 l=5.7u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=lMBBLEED0t lab=BTOP0}
C {lab_pin.sym} 1680 -100 0 0 {name=lMBBLEED0g lab=VDD}
C {lab_pin.sym} 1720 -70 0 1 {name=lMBBLEED0s lab=BLEG0}
C {lab_pin.sym} 1720 -100 0 1 {name=lMBBLEED0b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -250 0 0 {name=MBSW1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 1 {name=lMBSW1t lab=VWLR}
C {lab_pin.sym} 1880 -250 0 0 {name=lMBSW1g lab=BOOST_N}
C {lab_pin.sym} 1920 -220 0 1 {name=lMBSW1s lab=BTOP1}
C {lab_pin.sym} 1920 -250 0 1 {name=lMBSW1b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MBBLEED1 l=5.7u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=lMBBLEED1t lab=BTOP1}
C {lab_pin.sym} 1880 -100 0 0 {name=lMBBLEED1g lab=VDD}
C {lab_pin.sym} 1920 -70 0 1 {name=lMBBLEED1s lab=BLEG1}
C {lab_pin.sym} 1920 -100 0 1 {name=lMBBLEED1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=MBSW2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -280 0 1 {name=lMBSW2t lab=VWLR}
C {lab_pin.sym} 2080 -250 0 0 {name=lMBSW2g lab=BOOST_N}
C {lab_pin.sym} 2120 -220 0 1 {name=lMBSW2s lab=BTOP2}
C {lab_pin.sym} 2120 -250 0 1 {name=lMBSW2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MBBLEED2 l=5.7u w=3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=lMBBLEED2t lab=BTOP2}
C {lab_pin.sym} 2080 -100 0 0 {name=lMBBLEED2g lab=VDD}
C {lab_pin.sym} 2120 -70 0 1 {name=lMBBLEED2s lab=BLEG2}
C {lab_pin.sym} 2120 -100 0 1 {name=lMBBLEED2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 50 0 0 {name=MBEN0 l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 20 0 1 {name=lMBEN0t lab=BLEG0}
C {lab_pin.sym} 1680 50 0 0 {name=lMBEN0g lab=RAIL_EN}
C {lab_pin.sym} 1720 80 0 1 {name=lMBEN0s lab=VSS}
C {lab_pin.sym} 1720 50 0 1 {name=lMBEN0b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 50 0 0 {name=MBTRIM0 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 20 0 1 {name=lMBTRIM0t lab=BLEG1}
C {lab_pin.sym} 1880 50 0 0 {name=lMBTRIM0g lab=TRIM0}
C {lab_pin.sym} 1920 80 0 1 {name=lMBTRIM0s lab=BLEG1S}
C {lab_pin.sym} 1920 50 0 1 {name=lMBTRIM0b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=MBEN1 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=lMBEN1t lab=BLEG1S}
C {lab_pin.sym} 1880 200 0 0 {name=lMBEN1g lab=RAIL_EN}
C {lab_pin.sym} 1920 230 0 1 {name=lMBEN1s lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=lMBEN1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 50 0 0 {name=MBTRIM1 l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 20 0 1 {name=lMBTRIM1t lab=BLEG2}
C {lab_pin.sym} 2080 50 0 0 {name=lMBTRIM1g lab=TRIM1}
C {lab_pin.sym} 2120 80 0 1 {name=lMBTRIM1s lab=BLEG2S}
C {lab_pin.sym} 2120 50 0 1 {name=lMBTRIM1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MBEN2 l=0.13u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=lMBEN2t lab=BLEG2S}
C {lab_pin.sym} 2080 200 0 0 {name=lMBEN2g lab=RAIL_EN}
C {lab_pin.sym} 2120 230 0 1 {name=lMBEN2s lab=VSS}
C {lab_pin.sym} 2120 200 0 1 {name=lMBEN2b lab=VSS}
T {Boost release: WLS_EN through a 0.15/2.7 pull-down into 40 fF, about 6 ns at ss_cold and 3 ns at ff_hot} 1500 300 0 0 0.2 0.2 {}
T {Two inverters square the slow edge, so the pull-up and the legs turn off together} 1500 320 0 0 0.2 0.2 {}
T {BOOST = RAIL_EN and not delayed WLS_EN: every boost leg is off in power-down} 1500 340 0 0 0.2 0.2 {}
T {12 fF from BOOST cancels the charge that the boost switches put on VWLR at release} 1500 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 450 0 0 {name=MDLYP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=lMDLYPt lab=VDD}
C {lab_pin.sym} 1480 450 0 0 {name=lMDLYPg lab=WLS_EN}
C {lab_pin.sym} 1520 480 0 1 {name=lMDLYPs lab=WLS_DN}
C {lab_pin.sym} 1520 450 0 1 {name=lMDLYPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MDLYN l=2.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=lMDLYNt lab=WLS_DN}
C {lab_pin.sym} 1480 600 0 0 {name=lMDLYNg lab=WLS_EN}
C {lab_pin.sym} 1520 630 0 1 {name=lMDLYNs lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=lMDLYNb lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1650 600 0 0 {name=CDLY model=cap_cmim w=5.164e-6 l=5.164e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 570 0 1 {name=lCDLYt lab=WLS_DN}
C {lab_pin.sym} 1650 630 0 1 {name=lCDLYb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 450 0 0 {name=MSQ1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=lMSQ1Pt lab=VDD}
C {lab_pin.sym} 1780 450 0 0 {name=lMSQ1Pg lab=WLS_DN}
C {lab_pin.sym} 1820 480 0 1 {name=lMSQ1Ps lab=WLS_DLY}
C {lab_pin.sym} 1820 450 0 1 {name=lMSQ1Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MSQ1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=lMSQ1Nt lab=WLS_DLY}
C {lab_pin.sym} 1780 600 0 0 {name=lMSQ1Ng lab=WLS_DN}
C {lab_pin.sym} 1820 630 0 1 {name=lMSQ1Ns lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=lMSQ1Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 450 0 0 {name=MSQ2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=lMSQ2Pt lab=VDD}
C {lab_pin.sym} 1980 450 0 0 {name=lMSQ2Pg lab=WLS_DLY}
C {lab_pin.sym} 2020 480 0 1 {name=lMSQ2Ps lab=WLS_DLYB}
C {lab_pin.sym} 2020 450 0 1 {name=lMSQ2Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MSQ2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=lMSQ2Nt lab=WLS_DLYB}
C {lab_pin.sym} 1980 600 0 0 {name=lMSQ2Ng lab=WLS_DLY}
C {lab_pin.sym} 2020 630 0 1 {name=lMSQ2Ns lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=lMSQ2Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 450 0 0 {name=MBNAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 420 0 1 {name=lMBNAPt lab=VDD}
C {lab_pin.sym} 2180 450 0 0 {name=lMBNAPg lab=RAIL_EN}
C {lab_pin.sym} 2220 480 0 1 {name=lMBNAPs lab=BOOST_N}
C {lab_pin.sym} 2220 450 0 1 {name=lMBNAPb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 450 0 0 {name=MBNBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 420 0 1 {name=lMBNBPt lab=VDD}
C {lab_pin.sym} 2380 450 0 0 {name=lMBNBPg lab=WLS_DLYB}
C {lab_pin.sym} 2420 480 0 1 {name=lMBNBPs lab=BOOST_N}
C {lab_pin.sym} 2420 450 0 1 {name=lMBNBPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MBNAN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=lMBNANt lab=BOOST_N}
C {lab_pin.sym} 2280 600 0 0 {name=lMBNANg lab=RAIL_EN}
C {lab_pin.sym} 2320 630 0 1 {name=lMBNANs lab=BOOST_M}
C {lab_pin.sym} 2320 600 0 1 {name=lMBNANb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 750 0 0 {name=MBNBN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 720 0 1 {name=lMBNBNt lab=BOOST_M}
C {lab_pin.sym} 2280 750 0 0 {name=lMBNBNg lab=WLS_DLYB}
C {lab_pin.sym} 2320 780 0 1 {name=lMBNBNs lab=VSS}
C {lab_pin.sym} 2320 750 0 1 {name=lMBNBNb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 450 0 0 {name=MBINVP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 420 0 1 {name=lMBINVPt lab=VDD}
C {lab_pin.sym} 2580 450 0 0 {name=lMBINVPg lab=BOOST_N}
C {lab_pin.sym} 2620 480 0 1 {name=lMBINVPs lab=BOOST}
C {lab_pin.sym} 2620 450 0 1 {name=lMBINVPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MBINVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=lMBINVNt lab=BOOST}
C {lab_pin.sym} 2580 600 0 0 {name=lMBINVNg lab=BOOST_N}
C {lab_pin.sym} 2620 630 0 1 {name=lMBINVNs lab=VSS}
C {lab_pin.sym} 2620 600 0 1 {name=lMBINVNb lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 500 0 0 {name=CCOMP model=cap_cmim w=2.828e-6 l=2.828e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 470 0 1 {name=lCCOMPt lab=VWLR}
C {lab_pin.sym} 2800 530 0 1 {name=lCCOMPb lab=BOOST}
T {MSELR 16u: its drop in series with the 6u driver is a third of the word line's rise time at 6u} 40 340 0 0 0.2 0.2 {}
T {MSELW 6u: a write's word line has the full supply and no rise budget} 40 360 0 0 0.2 0.2 {}
T {Select NANDs on VDD: WLS_EN low turns both selects off in power-down} 640 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MSELR l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lMSELRt lab=VWLR}
C {lab_pin.sym} -20 400 0 0 {name=lMSELRg lab=SELR_N}
C {lab_pin.sym} 20 430 0 1 {name=lMSELRs lab=VWLD}
C {lab_pin.sym} 20 400 0 1 {name=lMSELRb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MSELW l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=lMSELWt lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=lMSELWg lab=SELW_N}
C {lab_pin.sym} 220 430 0 1 {name=lMSELWs lab=VWLD}
C {lab_pin.sym} 220 400 0 1 {name=lMSELWb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MINVP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=lMINVPt lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=lMINVPg lab=WRITE}
C {lab_pin.sym} 420 430 0 1 {name=lMINVPs lab=WRITE_N}
C {lab_pin.sym} 420 400 0 1 {name=lMINVPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=MINVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=lMINVNt lab=WRITE_N}
C {lab_pin.sym} 380 550 0 0 {name=lMINVNg lab=WRITE}
C {lab_pin.sym} 420 580 0 1 {name=lMINVNs lab=VSS}
C {lab_pin.sym} 420 550 0 1 {name=lMINVNb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MNRAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=lMNRAPt lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=lMNRAPg lab=WLS_EN}
C {lab_pin.sym} 620 430 0 1 {name=lMNRAPs lab=SELR_N}
C {lab_pin.sym} 620 400 0 1 {name=lMNRAPb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MNRBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=lMNRBPt lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=lMNRBPg lab=WRITE_N}
C {lab_pin.sym} 820 430 0 1 {name=lMNRBPs lab=SELR_N}
C {lab_pin.sym} 820 400 0 1 {name=lMNRBPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 550 0 0 {name=MNRAN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=lMNRANt lab=SELR_N}
C {lab_pin.sym} 680 550 0 0 {name=lMNRANg lab=WLS_EN}
C {lab_pin.sym} 720 580 0 1 {name=lMNRANs lab=SELR_M}
C {lab_pin.sym} 720 550 0 1 {name=lMNRANb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MNRBN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=lMNRBNt lab=SELR_M}
C {lab_pin.sym} 680 700 0 0 {name=lMNRBNg lab=WRITE_N}
C {lab_pin.sym} 720 730 0 1 {name=lMNRBNs lab=VSS}
C {lab_pin.sym} 720 700 0 1 {name=lMNRBNb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MNWAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=lMNWAPt lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=lMNWAPg lab=WLS_EN}
C {lab_pin.sym} 1020 430 0 1 {name=lMNWAPs lab=SELW_N}
C {lab_pin.sym} 1020 400 0 1 {name=lMNWAPb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MNWBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=lMNWBPt lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=lMNWBPg lab=WRITE}
C {lab_pin.sym} 1220 430 0 1 {name=lMNWBPs lab=SELW_N}
C {lab_pin.sym} 1220 400 0 1 {name=lMNWBPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 550 0 0 {name=MNWAN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=lMNWANt lab=SELW_N}
C {lab_pin.sym} 1080 550 0 0 {name=lMNWANg lab=WLS_EN}
C {lab_pin.sym} 1120 580 0 1 {name=lMNWANs lab=SELW_M}
C {lab_pin.sym} 1120 550 0 1 {name=lMNWANb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MNWBN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=lMNWBNt lab=SELW_M}
C {lab_pin.sym} 1080 700 0 0 {name=lMNWBNg lab=WRITE}
C {lab_pin.sym} 1120 730 0 1 {name=lMNWBNs lab=VSS}
C {lab_pin.sym} 1120 700 0 1 {name=lMNWBNb lab=VSS}
