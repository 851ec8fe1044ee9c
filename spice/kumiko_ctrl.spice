* kumiko_ctrl: input registers, phases, output latch and isolation

* output latch bit: set and reset only while the read strobe is high
.subckt kumiko_outbit OUT OUTB RDS ISO_N Q VDDP VDD VSS
XSET setn OUTB RDS VDDP VSS sg13g2_nand2b_1
XRST rstn OUT RDS VDDP VSS sg13g2_nand2b_1
XLQ lq setn lqb VDDP VSS sg13g2_nand2_1
XLQB lqb rstn lq VDDP VSS sg13g2_nand2_1
* isolate on the VDD side: a NAND-type input held low by ISO_N, so a floating lq draws no current
XISO Q lq ISO_N VDD VSS sg13g2_and2_1
.ends kumiko_outbit

.subckt kumiko_ctrl CLK CS WE A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ PRST_N READY ISO_N RD DEL SAE
+ A3R A3R_N A2R A2R_N A1R A1R_N A0R A0R_N WLEN PCHB WDE WRITE RDS
+ DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ DINB15 DINB14 DINB13 DINB12 DINB11 DINB10 DINB9 DINB8 DINB7 DINB6 DINB5 DINB4 DINB3 DINB2 DINB1 DINB0
+ VDDP VDD VSS

* register clock, 6 flip-flops
XCKIN ck1 CLK VDDP VSS sg13g2_buf_2
XCKREG ckr ck1 VDDP VSS sg13g2_buf_4

* data register clock, 16 flip-flops, which only a write opens
XWREQ write_request csg WE VDDP VSS sg13g2_and2_1
XCKGATE ckg ck1 write_request VDDP VSS sg13g2_lgcp_1
XCKDATA ckw ckg VDDP VSS sg13g2_buf_4

* take a request only while READY is high
XCSG csg CS READY VDDP VSS sg13g2_and2_1

* input registers, reset by PRST_N while VDDP ramps
XRCS acc acc_n ckr csg PRST_N VDDP VSS sg13g2_dfrbp_1
XRWE we_q we_q_n ckr WE PRST_N VDDP VSS sg13g2_dfrbp_1
XRA3 A3R A3R_N ckr A3 PRST_N VDDP VSS sg13g2_dfrbp_1
XRA2 A2R A2R_N ckr A2 PRST_N VDDP VSS sg13g2_dfrbp_1
XRA1 A1R A1R_N ckr A1 PRST_N VDDP VSS sg13g2_dfrbp_1
XRA0 A0R A0R_N ckr A0 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD15 DIN15 DINB15 ckw D15 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD14 DIN14 DINB14 ckw D14 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD13 DIN13 DINB13 ckw D13 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD12 DIN12 DINB12 ckw D12 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD11 DIN11 DINB11 ckw D11 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD10 DIN10 DINB10 ckw D10 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD9 DIN9 DINB9 ckw D9 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD8 DIN8 DINB8 ckw D8 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD7 DIN7 DINB7 ckw D7 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD6 DIN6 DINB6 ckw D6 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD5 DIN5 DINB5 ckw D5 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD4 DIN4 DINB4 ckw D4 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD3 DIN3 DINB3 ckw D3 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD2 DIN2 DINB2 ckw D2 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD1 DIN1 DINB1 ckw D1 PRST_N VDDP VSS sg13g2_dfrbp_1
XRD0 DIN0 DINB0 ckw D0 PRST_N VDDP VSS sg13g2_dfrbp_1

* access phase: the delayed clock lets the address settle before any word line gate opens
XCKDLY ckd ck1 VDDP VSS sg13g2_dlygate4sd3_1
XPH PH ckd acc VDDP VSS sg13g2_and2_2
XRD RD ckd acc we_q_n VDDP VSS sg13g2_and3_1

* word line enable for the phase; a read's word line is cut at the decoder
XWLBUF WLEN PH VDDP VSS sg13g2_buf_4

* A write ends in order: the word line falls with the phase, WDE waits for the
* copy word line (DEL) to fall, and precharge waits for WDE, so that precharge
* never fights the write driver or kicks the selected word line.
XWDEH wde_hold PH DEL VDDP VSS sg13g2_or2_1
XWDE wde0 wde_hold we_q VDDP VSS sg13g2_and2_1
XWDEBUF WDE wde0 VDDP VSS sg13g2_buf_4
XPCHH pch_hold PH WDE VDDP VSS sg13g2_or2_1
XPCH PCHB pch_hold VDDP VSS sg13g2_buf_4

* read strobe for the output latch, straight from SAE
XRDS rds_n SAE we_q_n VDDP VSS sg13g2_nand2_2
XRDSBUF RDS rds_n VDDP VSS sg13g2_inv_4

* estimated wire of the control nets
Cwire_ckr ckr VSS 8f
Cwire_ckw ckw VSS 15f
Cwire_wlen WLEN VSS 10f
Cwire_rds RDS VSS 15f

* rail select on the VDD side, isolated like Q
XWRITE WRITE we_q ISO_N VDD VSS sg13g2_and2_1
.ends kumiko_ctrl

* The output bits are a subcircuit of their own because ngspice renames a node
* that shares a parameter's name (VDD) once a call has 100 nodes or more.
.subckt kumiko_outlatch
+ OUT15 OUT14 OUT13 OUT12 OUT11 OUT10 OUT9 OUT8 OUT7 OUT6 OUT5 OUT4 OUT3 OUT2 OUT1 OUT0
+ OUTB15 OUTB14 OUTB13 OUTB12 OUTB11 OUTB10 OUTB9 OUTB8 OUTB7 OUTB6 OUTB5 OUTB4 OUTB3 OUTB2 OUTB1 OUTB0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ RDS ISO_N VDDP VDD VSS
XO15 OUT15 OUTB15 RDS ISO_N Q15 VDDP VDD VSS kumiko_outbit
XO14 OUT14 OUTB14 RDS ISO_N Q14 VDDP VDD VSS kumiko_outbit
XO13 OUT13 OUTB13 RDS ISO_N Q13 VDDP VDD VSS kumiko_outbit
XO12 OUT12 OUTB12 RDS ISO_N Q12 VDDP VDD VSS kumiko_outbit
XO11 OUT11 OUTB11 RDS ISO_N Q11 VDDP VDD VSS kumiko_outbit
XO10 OUT10 OUTB10 RDS ISO_N Q10 VDDP VDD VSS kumiko_outbit
XO9 OUT9 OUTB9 RDS ISO_N Q9 VDDP VDD VSS kumiko_outbit
XO8 OUT8 OUTB8 RDS ISO_N Q8 VDDP VDD VSS kumiko_outbit
XO7 OUT7 OUTB7 RDS ISO_N Q7 VDDP VDD VSS kumiko_outbit
XO6 OUT6 OUTB6 RDS ISO_N Q6 VDDP VDD VSS kumiko_outbit
XO5 OUT5 OUTB5 RDS ISO_N Q5 VDDP VDD VSS kumiko_outbit
XO4 OUT4 OUTB4 RDS ISO_N Q4 VDDP VDD VSS kumiko_outbit
XO3 OUT3 OUTB3 RDS ISO_N Q3 VDDP VDD VSS kumiko_outbit
XO2 OUT2 OUTB2 RDS ISO_N Q2 VDDP VDD VSS kumiko_outbit
XO1 OUT1 OUTB1 RDS ISO_N Q1 VDDP VDD VSS kumiko_outbit
XO0 OUT0 OUTB0 RDS ISO_N Q0 VDDP VDD VSS kumiko_outbit
.ends kumiko_outlatch
