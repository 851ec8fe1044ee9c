v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Underdriven word line rail and rail select} -300 -400 0 0 0.4 0.4 {}
T {0.52u always on: about 3.6k, 120 mV below VDD at 4 bleed units} 40 -160 0 0 0.2 0.2 {}
T {0.15/2.7 units: about 8 uA each in saturation, so the step follows the unit count} 240 -160 0 0 0.2 0.2 {}
T {1u switches: a few mV of the leg drop} 340 90 0 0 0.2 0.2 {}
T {RAIL_EN in series with every leg, so power-down stops all bleed at any code} 640 260 0 0 0.2 0.2 {}
T {2 pF: about 16 mV droop when a 30 fF word line rises, 7 ns settling with 3.6k} 1240 -160 0 0 0.2 0.2 {}
T {6u selects: small drop in series with the 2u driver during a word line rise} 40 340 0 0 0.2 0.2 {}
T {Select NANDs on VDD: WLS_EN low turns both selects off in power-down} 640 760 0 0 0.2 0.2 {}
C {iopin.sym} -300 -340 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -320 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 -300 0 1 {name=p3 lab=RAIL_EN}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=WLS_EN}
C {iopin.sym} -300 -260 0 1 {name=p5 lab=TRIM1}
C {iopin.sym} -300 -240 0 1 {name=p6 lab=TRIM0}
C {iopin.sym} -300 -220 0 1 {name=p7 lab=WRITE}
C {iopin.sym} -300 -200 0 1 {name=p8 lab=VWLD}
C {iopin.sym} -300 -180 0 1 {name=p9 lab=VWLR}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MDIV l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=lMDIVt lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=lMDIVg lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=lMDIVs lab=VWLR}
C {lab_pin.sym} 20 -100 0 1 {name=lMDIVb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MBLEED0A l=2.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=lMBLEED0At lab=VWLR}
C {lab_pin.sym} 180 -100 0 0 {name=lMBLEED0Ag lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=lMBLEED0As lab=LEG0}
C {lab_pin.sym} 220 -100 0 1 {name=lMBLEED0Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MBLEED0B l=2.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=lMBLEED0Bt lab=VWLR}
C {lab_pin.sym} 380 -100 0 0 {name=lMBLEED0Bg lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=lMBLEED0Bs lab=LEG0}
C {lab_pin.sym} 420 -100 0 1 {name=lMBLEED0Bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MEN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=lMEN0t lab=LEG0}
C {lab_pin.sym} 280 50 0 0 {name=lMEN0g lab=RAIL_EN}
C {lab_pin.sym} 320 80 0 1 {name=lMEN0s lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=lMEN0b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MBLEED1 l=2.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=lMBLEED1t lab=VWLR}
C {lab_pin.sym} 580 -100 0 0 {name=lMBLEED1g lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=lMBLEED1s lab=LEG1}
C {lab_pin.sym} 620 -100 0 1 {name=lMBLEED1b lab=VSS}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MBLEED2A l=2.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=lMBLEED2At lab=VWLR}
C {lab_pin.sym} 780 -100 0 0 {name=lMBLEED2Ag lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=lMBLEED2As lab=LEG2}
C {lab_pin.sym} 820 -100 0 1 {name=lMBLEED2Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MBLEED2B l=2.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=lMBLEED2Bt lab=VWLR}
C {lab_pin.sym} 980 -100 0 0 {name=lMBLEED2Bg lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=lMBLEED2Bs lab=LEG2}
C {lab_pin.sym} 1020 -100 0 1 {name=lMBLEED2Bb lab=VSS}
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
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CDEC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=lcdect lab=VWLR}
C {lab_pin.sym} 1200 -70 0 1 {name=lcdecb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MSELR l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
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
