Header inrush at wake-up, droop at the precharge after a write, off leakage
.include spice/kumiko_column.spice

vdd vdd 0 {vdd}

* header from VDD to VDDP, its current read by a 0 V source
vmeter vdd vdd_hdr 0
xhdr vdd_hdr vddp hdr_n3 hdr_n2 hdr_n1 hdr_n0 kumiko_header

* HDR_N from the sequencer's output inverters on VDD, their flip-flops fed as
* 200 ohm sources with 100 ps edges: segment 0 at E1 = 2 ns, the other three
* one clock later at E2 = 12 ns
vseg0 seg0_gen 0 pwl(0 0 2n 0 2.1n {vdd})
vseg seg_gen 0 pwl(0 0 12n 0 12.1n {vdd})
rseg0 seg0_gen seg0 200
rseg seg_gen seg 200
cseg0 seg0 0 20f
cseg seg 0 20f
xinv0 hdr_n0 seg0 vdd 0 sg13g2_inv_1
xinv1 hdr_n1 seg vdd 0 sg13g2_inv_1
xinv2 hdr_n2 seg vdd 0 sg13g2_inv_1
xinv3 hdr_n3 seg vdd 0 sg13g2_inv_1

* the 16 drawn slices on VDDP, cells on VDD, word lines off
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out0 outb0 bl0 blb0 vddp vdd 0 kumiko_column
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out1 outb1 bl1 blb1 vddp vdd 0 kumiko_column
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out2 outb2 bl2 blb2 vddp vdd 0 kumiko_column
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out3 outb3 bl3 blb3 vddp vdd 0 kumiko_column
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out4 outb4 bl4 blb4 vddp vdd 0 kumiko_column
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out5 outb5 bl5 blb5 vddp vdd 0 kumiko_column
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out6 outb6 bl6 blb6 vddp vdd 0 kumiko_column
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out7 outb7 bl7 blb7 vddp vdd 0 kumiko_column
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out8 outb8 bl8 blb8 vddp vdd 0 kumiko_column
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out9 outb9 bl9 blb9 vddp vdd 0 kumiko_column
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out10 outb10 bl10 blb10 vddp vdd 0 kumiko_column
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out11 outb11 bl11 blb11 vddp vdd 0 kumiko_column
xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out12 outb12 bl12 blb12 vddp vdd 0 kumiko_column
xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out13 outb13 bl13 blb13 vddp vdd 0 kumiko_column
xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out14 outb14 bl14 blb14 vddp vdd 0 kumiko_column
xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out15 outb15 bl15 blb15 vddp vdd 0 kumiko_column
cpchb pchb 0 5f
cwde wde 0 5f

* output latch inputs on OUT and OUTB, strobe low
xset0 setn0 outb0 rds vddp 0 sg13g2_nand2b_1
xrst0 rstn0 out0 rds vddp 0 sg13g2_nand2b_1
xset1 setn1 outb1 rds vddp 0 sg13g2_nand2b_1
xrst1 rstn1 out1 rds vddp 0 sg13g2_nand2b_1
xset2 setn2 outb2 rds vddp 0 sg13g2_nand2b_1
xrst2 rstn2 out2 rds vddp 0 sg13g2_nand2b_1
xset3 setn3 outb3 rds vddp 0 sg13g2_nand2b_1
xrst3 rstn3 out3 rds vddp 0 sg13g2_nand2b_1
xset4 setn4 outb4 rds vddp 0 sg13g2_nand2b_1
xrst4 rstn4 out4 rds vddp 0 sg13g2_nand2b_1
xset5 setn5 outb5 rds vddp 0 sg13g2_nand2b_1
xrst5 rstn5 out5 rds vddp 0 sg13g2_nand2b_1
xset6 setn6 outb6 rds vddp 0 sg13g2_nand2b_1
xrst6 rstn6 out6 rds vddp 0 sg13g2_nand2b_1
xset7 setn7 outb7 rds vddp 0 sg13g2_nand2b_1
xrst7 rstn7 out7 rds vddp 0 sg13g2_nand2b_1
xset8 setn8 outb8 rds vddp 0 sg13g2_nand2b_1
xrst8 rstn8 out8 rds vddp 0 sg13g2_nand2b_1
xset9 setn9 outb9 rds vddp 0 sg13g2_nand2b_1
xrst9 rstn9 out9 rds vddp 0 sg13g2_nand2b_1
xset10 setn10 outb10 rds vddp 0 sg13g2_nand2b_1
xrst10 rstn10 out10 rds vddp 0 sg13g2_nand2b_1
xset11 setn11 outb11 rds vddp 0 sg13g2_nand2b_1
xrst11 rstn11 out11 rds vddp 0 sg13g2_nand2b_1
xset12 setn12 outb12 rds vddp 0 sg13g2_nand2b_1
xrst12 rstn12 out12 rds vddp 0 sg13g2_nand2b_1
xset13 setn13 outb13 rds vddp 0 sg13g2_nand2b_1
xrst13 rstn13 out13 rds vddp 0 sg13g2_nand2b_1
xset14 setn14 outb14 rds vddp 0 sg13g2_nand2b_1
xrst14 rstn14 out14 rds vddp 0 sg13g2_nand2b_1
xset15 setn15 outb15 rds vddp 0 sg13g2_nand2b_1
xrst15 rstn15 out15 rds vddp 0 sg13g2_nand2b_1
xtielo lo vddp 0 sg13g2_tielo
xtie hi vddp 0 sg13g2_tiehi
rrds rds lo 1k

* Rest of the periphery on VDDP (registers, decoder, delay chain, output
* latches and their wire), lumped. A wake-up of the whole macro at tt and
* 1.08 V drew 2.36 pC through the header from E1 to E2, against 1.12 pC for the
* loads above, which leaves about 1 pF at the 1.07 V that VDDP reaches by E2.
cperiphery vddp 0 1p

* A write of zeros to all 16 slices once VDDP has settled, through the
* control's gates from a 200 ohm source with a 100 ps edge. PCHB rises with
* the phase, WDE one gate later, and at the phase's end WDE falls and then
* PCHB, so that every BL is recharged from 0 V at once.
vph ph_gen 0 pwl(0 0 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0)
rph ph_gen ph_r 200
cph ph_r 0 20f
xph ph ph_r hi vddp 0 sg13g2_and2_2
xwlen wlen ph vddp 0 sg13g2_buf_4
cwlen wlen 0 57f
xwdeh wde_hold ph lo vddp 0 sg13g2_or2_1
xwde wde0 wde_hold hi vddp 0 sg13g2_and2_1
xwdebuf wde wde0 vddp 0 sg13g2_buf_4
xpchh pch_hold ph wde vddp 0 sg13g2_or2_1
xpch pchb pch_hold vddp 0 sg13g2_buf_4
rdin din lo 1k
rdinb dinb hi 1k

* Off leakage: a second header with every segment off and its VDDP held at
* 0 V, as after a long sleep
vleak vdd vdd_off 0
voff vddp_off 0 0
xhdroff vdd_off vddp_off vdd vdd vdd vdd kumiko_header

* asleep: VDDP and every periphery node at 0 V, cells settled at 0
.ic v(vddp)=0
.ic v(xcol0.q0)=0 v(xcol0.qb0)={vdd} v(xcol0.q1)=0 v(xcol0.qb1)={vdd} v(xcol0.q2)=0 v(xcol0.qb2)={vdd} v(xcol0.q3)=0 v(xcol0.qb3)={vdd}
+ v(xcol0.q4)=0 v(xcol0.qb4)={vdd} v(xcol0.q5)=0 v(xcol0.qb5)={vdd} v(xcol0.q6)=0 v(xcol0.qb6)={vdd} v(xcol0.q7)=0 v(xcol0.qb7)={vdd}
+ v(xcol0.q8)=0 v(xcol0.qb8)={vdd} v(xcol0.q9)=0 v(xcol0.qb9)={vdd} v(xcol0.q10)=0 v(xcol0.qb10)={vdd} v(xcol0.q11)=0 v(xcol0.qb11)={vdd}
+ v(xcol0.q12)=0 v(xcol0.qb12)={vdd} v(xcol0.q13)=0 v(xcol0.qb13)={vdd} v(xcol0.q14)=0 v(xcol0.qb14)={vdd} v(xcol0.q15)=0 v(xcol0.qb15)={vdd}
.ic v(xcol1.q0)=0 v(xcol1.qb0)={vdd} v(xcol1.q1)=0 v(xcol1.qb1)={vdd} v(xcol1.q2)=0 v(xcol1.qb2)={vdd} v(xcol1.q3)=0 v(xcol1.qb3)={vdd}
+ v(xcol1.q4)=0 v(xcol1.qb4)={vdd} v(xcol1.q5)=0 v(xcol1.qb5)={vdd} v(xcol1.q6)=0 v(xcol1.qb6)={vdd} v(xcol1.q7)=0 v(xcol1.qb7)={vdd}
+ v(xcol1.q8)=0 v(xcol1.qb8)={vdd} v(xcol1.q9)=0 v(xcol1.qb9)={vdd} v(xcol1.q10)=0 v(xcol1.qb10)={vdd} v(xcol1.q11)=0 v(xcol1.qb11)={vdd}
+ v(xcol1.q12)=0 v(xcol1.qb12)={vdd} v(xcol1.q13)=0 v(xcol1.qb13)={vdd} v(xcol1.q14)=0 v(xcol1.qb14)={vdd} v(xcol1.q15)=0 v(xcol1.qb15)={vdd}
.ic v(xcol2.q0)=0 v(xcol2.qb0)={vdd} v(xcol2.q1)=0 v(xcol2.qb1)={vdd} v(xcol2.q2)=0 v(xcol2.qb2)={vdd} v(xcol2.q3)=0 v(xcol2.qb3)={vdd}
+ v(xcol2.q4)=0 v(xcol2.qb4)={vdd} v(xcol2.q5)=0 v(xcol2.qb5)={vdd} v(xcol2.q6)=0 v(xcol2.qb6)={vdd} v(xcol2.q7)=0 v(xcol2.qb7)={vdd}
+ v(xcol2.q8)=0 v(xcol2.qb8)={vdd} v(xcol2.q9)=0 v(xcol2.qb9)={vdd} v(xcol2.q10)=0 v(xcol2.qb10)={vdd} v(xcol2.q11)=0 v(xcol2.qb11)={vdd}
+ v(xcol2.q12)=0 v(xcol2.qb12)={vdd} v(xcol2.q13)=0 v(xcol2.qb13)={vdd} v(xcol2.q14)=0 v(xcol2.qb14)={vdd} v(xcol2.q15)=0 v(xcol2.qb15)={vdd}
.ic v(xcol3.q0)=0 v(xcol3.qb0)={vdd} v(xcol3.q1)=0 v(xcol3.qb1)={vdd} v(xcol3.q2)=0 v(xcol3.qb2)={vdd} v(xcol3.q3)=0 v(xcol3.qb3)={vdd}
+ v(xcol3.q4)=0 v(xcol3.qb4)={vdd} v(xcol3.q5)=0 v(xcol3.qb5)={vdd} v(xcol3.q6)=0 v(xcol3.qb6)={vdd} v(xcol3.q7)=0 v(xcol3.qb7)={vdd}
+ v(xcol3.q8)=0 v(xcol3.qb8)={vdd} v(xcol3.q9)=0 v(xcol3.qb9)={vdd} v(xcol3.q10)=0 v(xcol3.qb10)={vdd} v(xcol3.q11)=0 v(xcol3.qb11)={vdd}
+ v(xcol3.q12)=0 v(xcol3.qb12)={vdd} v(xcol3.q13)=0 v(xcol3.qb13)={vdd} v(xcol3.q14)=0 v(xcol3.qb14)={vdd} v(xcol3.q15)=0 v(xcol3.qb15)={vdd}
.ic v(xcol4.q0)=0 v(xcol4.qb0)={vdd} v(xcol4.q1)=0 v(xcol4.qb1)={vdd} v(xcol4.q2)=0 v(xcol4.qb2)={vdd} v(xcol4.q3)=0 v(xcol4.qb3)={vdd}
+ v(xcol4.q4)=0 v(xcol4.qb4)={vdd} v(xcol4.q5)=0 v(xcol4.qb5)={vdd} v(xcol4.q6)=0 v(xcol4.qb6)={vdd} v(xcol4.q7)=0 v(xcol4.qb7)={vdd}
+ v(xcol4.q8)=0 v(xcol4.qb8)={vdd} v(xcol4.q9)=0 v(xcol4.qb9)={vdd} v(xcol4.q10)=0 v(xcol4.qb10)={vdd} v(xcol4.q11)=0 v(xcol4.qb11)={vdd}
+ v(xcol4.q12)=0 v(xcol4.qb12)={vdd} v(xcol4.q13)=0 v(xcol4.qb13)={vdd} v(xcol4.q14)=0 v(xcol4.qb14)={vdd} v(xcol4.q15)=0 v(xcol4.qb15)={vdd}
.ic v(xcol5.q0)=0 v(xcol5.qb0)={vdd} v(xcol5.q1)=0 v(xcol5.qb1)={vdd} v(xcol5.q2)=0 v(xcol5.qb2)={vdd} v(xcol5.q3)=0 v(xcol5.qb3)={vdd}
+ v(xcol5.q4)=0 v(xcol5.qb4)={vdd} v(xcol5.q5)=0 v(xcol5.qb5)={vdd} v(xcol5.q6)=0 v(xcol5.qb6)={vdd} v(xcol5.q7)=0 v(xcol5.qb7)={vdd}
+ v(xcol5.q8)=0 v(xcol5.qb8)={vdd} v(xcol5.q9)=0 v(xcol5.qb9)={vdd} v(xcol5.q10)=0 v(xcol5.qb10)={vdd} v(xcol5.q11)=0 v(xcol5.qb11)={vdd}
+ v(xcol5.q12)=0 v(xcol5.qb12)={vdd} v(xcol5.q13)=0 v(xcol5.qb13)={vdd} v(xcol5.q14)=0 v(xcol5.qb14)={vdd} v(xcol5.q15)=0 v(xcol5.qb15)={vdd}
.ic v(xcol6.q0)=0 v(xcol6.qb0)={vdd} v(xcol6.q1)=0 v(xcol6.qb1)={vdd} v(xcol6.q2)=0 v(xcol6.qb2)={vdd} v(xcol6.q3)=0 v(xcol6.qb3)={vdd}
+ v(xcol6.q4)=0 v(xcol6.qb4)={vdd} v(xcol6.q5)=0 v(xcol6.qb5)={vdd} v(xcol6.q6)=0 v(xcol6.qb6)={vdd} v(xcol6.q7)=0 v(xcol6.qb7)={vdd}
+ v(xcol6.q8)=0 v(xcol6.qb8)={vdd} v(xcol6.q9)=0 v(xcol6.qb9)={vdd} v(xcol6.q10)=0 v(xcol6.qb10)={vdd} v(xcol6.q11)=0 v(xcol6.qb11)={vdd}
+ v(xcol6.q12)=0 v(xcol6.qb12)={vdd} v(xcol6.q13)=0 v(xcol6.qb13)={vdd} v(xcol6.q14)=0 v(xcol6.qb14)={vdd} v(xcol6.q15)=0 v(xcol6.qb15)={vdd}
.ic v(xcol7.q0)=0 v(xcol7.qb0)={vdd} v(xcol7.q1)=0 v(xcol7.qb1)={vdd} v(xcol7.q2)=0 v(xcol7.qb2)={vdd} v(xcol7.q3)=0 v(xcol7.qb3)={vdd}
+ v(xcol7.q4)=0 v(xcol7.qb4)={vdd} v(xcol7.q5)=0 v(xcol7.qb5)={vdd} v(xcol7.q6)=0 v(xcol7.qb6)={vdd} v(xcol7.q7)=0 v(xcol7.qb7)={vdd}
+ v(xcol7.q8)=0 v(xcol7.qb8)={vdd} v(xcol7.q9)=0 v(xcol7.qb9)={vdd} v(xcol7.q10)=0 v(xcol7.qb10)={vdd} v(xcol7.q11)=0 v(xcol7.qb11)={vdd}
+ v(xcol7.q12)=0 v(xcol7.qb12)={vdd} v(xcol7.q13)=0 v(xcol7.qb13)={vdd} v(xcol7.q14)=0 v(xcol7.qb14)={vdd} v(xcol7.q15)=0 v(xcol7.qb15)={vdd}
.ic v(xcol8.q0)=0 v(xcol8.qb0)={vdd} v(xcol8.q1)=0 v(xcol8.qb1)={vdd} v(xcol8.q2)=0 v(xcol8.qb2)={vdd} v(xcol8.q3)=0 v(xcol8.qb3)={vdd}
+ v(xcol8.q4)=0 v(xcol8.qb4)={vdd} v(xcol8.q5)=0 v(xcol8.qb5)={vdd} v(xcol8.q6)=0 v(xcol8.qb6)={vdd} v(xcol8.q7)=0 v(xcol8.qb7)={vdd}
+ v(xcol8.q8)=0 v(xcol8.qb8)={vdd} v(xcol8.q9)=0 v(xcol8.qb9)={vdd} v(xcol8.q10)=0 v(xcol8.qb10)={vdd} v(xcol8.q11)=0 v(xcol8.qb11)={vdd}
+ v(xcol8.q12)=0 v(xcol8.qb12)={vdd} v(xcol8.q13)=0 v(xcol8.qb13)={vdd} v(xcol8.q14)=0 v(xcol8.qb14)={vdd} v(xcol8.q15)=0 v(xcol8.qb15)={vdd}
.ic v(xcol9.q0)=0 v(xcol9.qb0)={vdd} v(xcol9.q1)=0 v(xcol9.qb1)={vdd} v(xcol9.q2)=0 v(xcol9.qb2)={vdd} v(xcol9.q3)=0 v(xcol9.qb3)={vdd}
+ v(xcol9.q4)=0 v(xcol9.qb4)={vdd} v(xcol9.q5)=0 v(xcol9.qb5)={vdd} v(xcol9.q6)=0 v(xcol9.qb6)={vdd} v(xcol9.q7)=0 v(xcol9.qb7)={vdd}
+ v(xcol9.q8)=0 v(xcol9.qb8)={vdd} v(xcol9.q9)=0 v(xcol9.qb9)={vdd} v(xcol9.q10)=0 v(xcol9.qb10)={vdd} v(xcol9.q11)=0 v(xcol9.qb11)={vdd}
+ v(xcol9.q12)=0 v(xcol9.qb12)={vdd} v(xcol9.q13)=0 v(xcol9.qb13)={vdd} v(xcol9.q14)=0 v(xcol9.qb14)={vdd} v(xcol9.q15)=0 v(xcol9.qb15)={vdd}
.ic v(xcol10.q0)=0 v(xcol10.qb0)={vdd} v(xcol10.q1)=0 v(xcol10.qb1)={vdd} v(xcol10.q2)=0 v(xcol10.qb2)={vdd} v(xcol10.q3)=0 v(xcol10.qb3)={vdd}
+ v(xcol10.q4)=0 v(xcol10.qb4)={vdd} v(xcol10.q5)=0 v(xcol10.qb5)={vdd} v(xcol10.q6)=0 v(xcol10.qb6)={vdd} v(xcol10.q7)=0 v(xcol10.qb7)={vdd}
+ v(xcol10.q8)=0 v(xcol10.qb8)={vdd} v(xcol10.q9)=0 v(xcol10.qb9)={vdd} v(xcol10.q10)=0 v(xcol10.qb10)={vdd} v(xcol10.q11)=0 v(xcol10.qb11)={vdd}
+ v(xcol10.q12)=0 v(xcol10.qb12)={vdd} v(xcol10.q13)=0 v(xcol10.qb13)={vdd} v(xcol10.q14)=0 v(xcol10.qb14)={vdd} v(xcol10.q15)=0 v(xcol10.qb15)={vdd}
.ic v(xcol11.q0)=0 v(xcol11.qb0)={vdd} v(xcol11.q1)=0 v(xcol11.qb1)={vdd} v(xcol11.q2)=0 v(xcol11.qb2)={vdd} v(xcol11.q3)=0 v(xcol11.qb3)={vdd}
+ v(xcol11.q4)=0 v(xcol11.qb4)={vdd} v(xcol11.q5)=0 v(xcol11.qb5)={vdd} v(xcol11.q6)=0 v(xcol11.qb6)={vdd} v(xcol11.q7)=0 v(xcol11.qb7)={vdd}
+ v(xcol11.q8)=0 v(xcol11.qb8)={vdd} v(xcol11.q9)=0 v(xcol11.qb9)={vdd} v(xcol11.q10)=0 v(xcol11.qb10)={vdd} v(xcol11.q11)=0 v(xcol11.qb11)={vdd}
+ v(xcol11.q12)=0 v(xcol11.qb12)={vdd} v(xcol11.q13)=0 v(xcol11.qb13)={vdd} v(xcol11.q14)=0 v(xcol11.qb14)={vdd} v(xcol11.q15)=0 v(xcol11.qb15)={vdd}
.ic v(xcol12.q0)=0 v(xcol12.qb0)={vdd} v(xcol12.q1)=0 v(xcol12.qb1)={vdd} v(xcol12.q2)=0 v(xcol12.qb2)={vdd} v(xcol12.q3)=0 v(xcol12.qb3)={vdd}
+ v(xcol12.q4)=0 v(xcol12.qb4)={vdd} v(xcol12.q5)=0 v(xcol12.qb5)={vdd} v(xcol12.q6)=0 v(xcol12.qb6)={vdd} v(xcol12.q7)=0 v(xcol12.qb7)={vdd}
+ v(xcol12.q8)=0 v(xcol12.qb8)={vdd} v(xcol12.q9)=0 v(xcol12.qb9)={vdd} v(xcol12.q10)=0 v(xcol12.qb10)={vdd} v(xcol12.q11)=0 v(xcol12.qb11)={vdd}
+ v(xcol12.q12)=0 v(xcol12.qb12)={vdd} v(xcol12.q13)=0 v(xcol12.qb13)={vdd} v(xcol12.q14)=0 v(xcol12.qb14)={vdd} v(xcol12.q15)=0 v(xcol12.qb15)={vdd}
.ic v(xcol13.q0)=0 v(xcol13.qb0)={vdd} v(xcol13.q1)=0 v(xcol13.qb1)={vdd} v(xcol13.q2)=0 v(xcol13.qb2)={vdd} v(xcol13.q3)=0 v(xcol13.qb3)={vdd}
+ v(xcol13.q4)=0 v(xcol13.qb4)={vdd} v(xcol13.q5)=0 v(xcol13.qb5)={vdd} v(xcol13.q6)=0 v(xcol13.qb6)={vdd} v(xcol13.q7)=0 v(xcol13.qb7)={vdd}
+ v(xcol13.q8)=0 v(xcol13.qb8)={vdd} v(xcol13.q9)=0 v(xcol13.qb9)={vdd} v(xcol13.q10)=0 v(xcol13.qb10)={vdd} v(xcol13.q11)=0 v(xcol13.qb11)={vdd}
+ v(xcol13.q12)=0 v(xcol13.qb12)={vdd} v(xcol13.q13)=0 v(xcol13.qb13)={vdd} v(xcol13.q14)=0 v(xcol13.qb14)={vdd} v(xcol13.q15)=0 v(xcol13.qb15)={vdd}
.ic v(xcol14.q0)=0 v(xcol14.qb0)={vdd} v(xcol14.q1)=0 v(xcol14.qb1)={vdd} v(xcol14.q2)=0 v(xcol14.qb2)={vdd} v(xcol14.q3)=0 v(xcol14.qb3)={vdd}
+ v(xcol14.q4)=0 v(xcol14.qb4)={vdd} v(xcol14.q5)=0 v(xcol14.qb5)={vdd} v(xcol14.q6)=0 v(xcol14.qb6)={vdd} v(xcol14.q7)=0 v(xcol14.qb7)={vdd}
+ v(xcol14.q8)=0 v(xcol14.qb8)={vdd} v(xcol14.q9)=0 v(xcol14.qb9)={vdd} v(xcol14.q10)=0 v(xcol14.qb10)={vdd} v(xcol14.q11)=0 v(xcol14.qb11)={vdd}
+ v(xcol14.q12)=0 v(xcol14.qb12)={vdd} v(xcol14.q13)=0 v(xcol14.qb13)={vdd} v(xcol14.q14)=0 v(xcol14.qb14)={vdd} v(xcol14.q15)=0 v(xcol14.qb15)={vdd}
.ic v(xcol15.q0)=0 v(xcol15.qb0)={vdd} v(xcol15.q1)=0 v(xcol15.qb1)={vdd} v(xcol15.q2)=0 v(xcol15.qb2)={vdd} v(xcol15.q3)=0 v(xcol15.qb3)={vdd}
+ v(xcol15.q4)=0 v(xcol15.qb4)={vdd} v(xcol15.q5)=0 v(xcol15.qb5)={vdd} v(xcol15.q6)=0 v(xcol15.qb6)={vdd} v(xcol15.q7)=0 v(xcol15.qb7)={vdd}
+ v(xcol15.q8)=0 v(xcol15.qb8)={vdd} v(xcol15.q9)=0 v(xcol15.qb9)={vdd} v(xcol15.q10)=0 v(xcol15.qb10)={vdd} v(xcol15.q11)=0 v(xcol15.qb11)={vdd}
+ v(xcol15.q12)=0 v(xcol15.qb12)={vdd} v(xcol15.q13)=0 v(xcol15.qb13)={vdd} v(xcol15.q14)=0 v(xcol15.qb14)={vdd} v(xcol15.q15)=0 v(xcol15.qb15)={vdd}

.options klu method=gear
.save v(vdd) v(vddp) i(vmeter) i(vleak) v(hdr_n0) v(hdr_n3) v(pchb) v(wde) v(bl0) v(blb0)

.control
tran 10p 30n 0 50p

* seed every figure with a value that fails its row
let inrush_ma = 1e6
let droop_mv = 1e6
let leak_ua = 1e6

meas tran supply find v(vdd) at=1n
let half = supply / 2

* off leakage of the second header
meas tran i_off avg i(vleak) from=0.5n to=1.5n
let leak_ua = i_off * 1e6
print leak_ua

* peak current through the header from E1 until VDDP has settled
meas tran i_peak max i(vmeter) from=1n to=20n
let inrush_ma = i_peak * 1000
meas tran vddp_e2 find v(vddp) at=12n
meas tran vddp_awake find v(vddp) at=20n
print inrush_ma vddp_e2 vddp_awake
if vddp_awake < supply - 0.02
  echo "header: VDDP did not settle after wake-up"
  quit 1
end

* VDDP's dip while the precharge recharges every BL from 0 V
meas tran t_wde when v(wde)=half fall=1
meas tran t_pchb when v(pchb)=half fall=1
meas tran bl_start find v(bl0) at=$&t_wde
meas tran vddp_before find v(vddp) at=$&t_wde
let t_end = t_pchb + 5n
meas tran vddp_low min v(vddp) from=$&t_wde to=$&t_end
let droop_mv = (vddp_before - vddp_low) * 1000
print droop_mv bl_start
if bl_start > 0.05
  echo "header: the write did not take BL to 0 V before the precharge"
  quit 1
end
.endc
.end
