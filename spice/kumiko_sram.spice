* kumiko_sram: 16 x 16 6T SRAM macro

.subckt kumiko_sram CLK CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ PD RST_N READY TRIM1 TRIM0 VDD VSS
+ wire=0

* always-on sequencer, header and word line rail
XSEQ CLK PD RST_N HDR_N3 HDR_N2 HDR_N1 HDR_N0 CLAMP PRST_N RAIL_EN WLS_EN ISO_N READY VDD VSS kumiko_seq
XHDR VDD VDDP HDR_N3 HDR_N2 HDR_N1 HDR_N0 kumiko_header
XRAIL VDD VSS RAIL_EN WLS_EN TRIM1 TRIM0 WRITE VWLD VWLR kumiko_wlrail

* gated periphery
XCTRL CLK CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ PRST_N READY ISO_N RD DEL SAE
+ A3R A3R_N A2R A2R_N A1R A1R_N A0R A0R_N WLEN PCHB WDE WRITE RDS
+ DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ DINB15 DINB14 DINB13 DINB12 DINB11 DINB10 DINB9 DINB8 DINB7 DINB6 DINB5 DINB4 DINB3 DINB2 DINB1 DINB0
+ VDDP VDD VSS kumiko_ctrl
XOUT OUT15 OUT14 OUT13 OUT12 OUT11 OUT10 OUT9 OUT8 OUT7 OUT6 OUT5 OUT4 OUT3 OUT2 OUT1 OUT0
+ OUTB15 OUTB14 OUTB13 OUTB12 OUTB11 OUTB10 OUTB9 OUTB8 OUTB7 OUTB6 OUTB5 OUTB4 OUTB3 OUTB2 OUTB1 OUTB0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ RDS ISO_N VDDP VDD VSS kumiko_outlatch
XDEC A3R A3R_N A2R A2R_N A1R A1R_N A0R A0R_N WLEN WLCUT_N
+ WLB15 WLB14 WLB13 WLB12 WLB11 WLB10 WLB9 WLB8 WLB7 WLB6 WLB5 WLB4 WLB3 WLB2 WLB1 WLB0
+ VDDP VSS kumiko_decoder
XSED WLEN RD DEL SAE WLCUT_N VWLD VWLR VDDP VDD VSS kumiko_sedelay

* estimated wire from the control to the array's edge
CWLCUT WLCUT_N VSS 10f
CPCHB PCHB VSS 5f
CSAE SAE VSS 5f
CWDE WDE VSS 5f

* array with its row drivers and clamps
XARR WLB15 WLB14 WLB13 WLB12 WLB11 WLB10 WLB9 WLB8 WLB7 WLB6 WLB5 WLB4 WLB3 WLB2 WLB1 WLB0
+ CLAMP VWLD PCHB SAE WDE
+ DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ DINB15 DINB14 DINB13 DINB12 DINB11 DINB10 DINB9 DINB8 DINB7 DINB6 DINB5 DINB4 DINB3 DINB2 DINB1 DINB0
+ OUT15 OUT14 OUT13 OUT12 OUT11 OUT10 OUT9 OUT8 OUT7 OUT6 OUT5 OUT4 OUT3 OUT2 OUT1 OUT0
+ OUTB15 OUTB14 OUTB13 OUTB12 OUTB11 OUTB10 OUTB9 OUTB8 OUTB7 OUTB6 OUTB5 OUTB4 OUTB3 OUTB2 OUTB1 OUTB0
+ VDDP VDD VSS kumiko_array wire={wire}
.ends kumiko_sram
