Bitline equalisation by the precharge after a write
.include spice/kumiko_column.spice

vdd vdd 0 {vdd}

* Full word of zeros just written into the 16 drawn slices: every BL held at
* 0 V by its write driver, every BLB at the precharge level, word lines off,
* sense amplifiers off
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out0 outb0 bl0 blb0 vdd vdd 0 kumiko_column
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out1 outb1 bl1 blb1 vdd vdd 0 kumiko_column
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out2 outb2 bl2 blb2 vdd vdd 0 kumiko_column
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out3 outb3 bl3 blb3 vdd vdd 0 kumiko_column
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out4 outb4 bl4 blb4 vdd vdd 0 kumiko_column
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out5 outb5 bl5 blb5 vdd vdd 0 kumiko_column
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out6 outb6 bl6 blb6 vdd vdd 0 kumiko_column
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out7 outb7 bl7 blb7 vdd vdd 0 kumiko_column
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out8 outb8 bl8 blb8 vdd vdd 0 kumiko_column
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out9 outb9 bl9 blb9 vdd vdd 0 kumiko_column
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out10 outb10 bl10 blb10 vdd vdd 0 kumiko_column
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out11 outb11 bl11 blb11 vdd vdd 0 kumiko_column
xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out12 outb12 bl12 blb12 vdd vdd 0 kumiko_column
xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out13 outb13 bl13 blb13 vdd vdd 0 kumiko_column
xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out14 outb14 bl14 blb14 vdd vdd 0 kumiko_column
xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 wde din dinb out15 outb15 bl15 blb15 vdd vdd 0 kumiko_column
cpchb pchb 0 5f

* output latch inputs on OUT and OUTB, strobe low
xtielo lo vdd 0 sg13g2_tielo
xset0 setn0 outb0 lo vdd 0 sg13g2_nand2b_1
xrst0 rstn0 out0 lo vdd 0 sg13g2_nand2b_1
xset1 setn1 outb1 lo vdd 0 sg13g2_nand2b_1
xrst1 rstn1 out1 lo vdd 0 sg13g2_nand2b_1
xset2 setn2 outb2 lo vdd 0 sg13g2_nand2b_1
xrst2 rstn2 out2 lo vdd 0 sg13g2_nand2b_1
xset3 setn3 outb3 lo vdd 0 sg13g2_nand2b_1
xrst3 rstn3 out3 lo vdd 0 sg13g2_nand2b_1
xset4 setn4 outb4 lo vdd 0 sg13g2_nand2b_1
xrst4 rstn4 out4 lo vdd 0 sg13g2_nand2b_1
xset5 setn5 outb5 lo vdd 0 sg13g2_nand2b_1
xrst5 rstn5 out5 lo vdd 0 sg13g2_nand2b_1
xset6 setn6 outb6 lo vdd 0 sg13g2_nand2b_1
xrst6 rstn6 out6 lo vdd 0 sg13g2_nand2b_1
xset7 setn7 outb7 lo vdd 0 sg13g2_nand2b_1
xrst7 rstn7 out7 lo vdd 0 sg13g2_nand2b_1
xset8 setn8 outb8 lo vdd 0 sg13g2_nand2b_1
xrst8 rstn8 out8 lo vdd 0 sg13g2_nand2b_1
xset9 setn9 outb9 lo vdd 0 sg13g2_nand2b_1
xrst9 rstn9 out9 lo vdd 0 sg13g2_nand2b_1
xset10 setn10 outb10 lo vdd 0 sg13g2_nand2b_1
xrst10 rstn10 out10 lo vdd 0 sg13g2_nand2b_1
xset11 setn11 outb11 lo vdd 0 sg13g2_nand2b_1
xrst11 rstn11 out11 lo vdd 0 sg13g2_nand2b_1
xset12 setn12 outb12 lo vdd 0 sg13g2_nand2b_1
xrst12 rstn12 out12 lo vdd 0 sg13g2_nand2b_1
xset13 setn13 outb13 lo vdd 0 sg13g2_nand2b_1
xrst13 rstn13 out13 lo vdd 0 sg13g2_nand2b_1
xset14 setn14 outb14 lo vdd 0 sg13g2_nand2b_1
xrst14 rstn14 out14 lo vdd 0 sg13g2_nand2b_1
xset15 setn15 outb15 lo vdd 0 sg13g2_nand2b_1
xrst15 rstn15 out15 lo vdd 0 sg13g2_nand2b_1

* data register outputs for a zero
xtie hi vdd 0 sg13g2_tiehi
rdin din lo 1k
rdinb dinb hi 1k

* End of the write as the control makes it: WDE falls through its buffer,
* then the precharge hold gate and PCHB's buffer follow. The phase is already
* low. The source is 200 ohm with a 100 ps edge.
vwde wde_gen 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rwde wde_gen wde_r 200
cwde_r wde_r 0 20f
xwdebuf wde wde_r vdd 0 sg13g2_buf_4
cwde wde 0 5f
xpchh pch_hold lo wde vdd 0 sg13g2_or2_1
xpch pchb pch_hold vdd 0 sg13g2_buf_4

* written state, so that no latch starts at its metastable point
.ic v(bl0)=0 v(blb0)={vdd}
.ic v(bl1)=0 v(blb1)={vdd}
.ic v(bl2)=0 v(blb2)={vdd}
.ic v(bl3)=0 v(blb3)={vdd}
.ic v(bl4)=0 v(blb4)={vdd}
.ic v(bl5)=0 v(blb5)={vdd}
.ic v(bl6)=0 v(blb6)={vdd}
.ic v(bl7)=0 v(blb7)={vdd}
.ic v(bl8)=0 v(blb8)={vdd}
.ic v(bl9)=0 v(blb9)={vdd}
.ic v(bl10)=0 v(blb10)={vdd}
.ic v(bl11)=0 v(blb11)={vdd}
.ic v(bl12)=0 v(blb12)={vdd}
.ic v(bl13)=0 v(blb13)={vdd}
.ic v(bl14)=0 v(blb14)={vdd}
.ic v(bl15)=0 v(blb15)={vdd}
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

.options klu method=gear reltol=1e-4
.save v(vdd) v(pchb) v(wde) v(bl0) v(blb0)

.control
tran 5p 3n

* seed every figure with a value that fails its row
let eq_split_mv = 1e6

meas tran supply find v(vdd) at=0.1n
let half = supply / 2

* split 1 ns after PCHB falls
meas tran t_pchb when v(pchb)=half fall=1
let t_check = t_pchb + 1n
meas tran bl_end find v(bl0) at=$&t_check
meas tran blb_end find v(blb0) at=$&t_check
let eq_split_mv = abs(blb_end - bl_end) * 1000
print eq_split_mv

* bitlines before precharge, as a check of the start
meas tran bl_start find v(bl0) at=$&t_pchb
meas tran blb_start find v(blb0) at=$&t_pchb
if bl_start > 0.05 or blb_start < supply - 0.05
  echo "precharge: the write did not leave a full swing"
  quit 1
end
.endc
.end
