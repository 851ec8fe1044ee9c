Word line rise from the decoder's final gate
.include spice/kumiko_column.spice
.include spice/kumiko_sedelay.spice

vdd vdd 0 {vdd}

* rail at trim code 2, awake and settled, read select
xrail vdd 0 rail_en wls_en trim1 trim0 write vwld vwlr kumiko_wlrail
rrail_en rail_en vdd 1k
rwls_en wls_en vdd 1k
rtrim1 trim1 vdd 1k
rtrim0 trim0 0 1k
rwrite write 0 1k

* WLEN from the control's buffer, its phase fed through 200 ohm with a 100 ps edge
vph ph_gen 0 pwl(0 0 0.2n 0 0.3n {vdd})
rph ph_gen ph 200
cph ph 0 20f
xwlen wlen ph vdd 0 sg13g2_buf_4
cwlen wlen 0 10f

* selected row 0: final gate and its buffer, driver, clamp off
xtie hi vdd 0 sg13g2_tiehi
xtielo lo vdd 0 sg13g2_tielo
xgate0 selb0 hi hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf0 sel0 selb0 vdd 0 sg13g2_inv_2
xgdrv0 wlb0 sel0 vdd 0 sg13g2_inv_4
xdrv0 wlb0 wl0 vwld vdd 0 kumiko_wldrv
xclamp0 wl0 lo 0 kumiko_wlclamp

* Row load: the 16 drawn slices, bitlines held at the supply. The schematic
* bitcell carries the kit's pre-layout estimates, which slow a word line.
xcol0 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out0 outb0 vdd vdd vdd vdd 0 kumiko_column
xcol1 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out1 outb1 vdd vdd vdd vdd 0 kumiko_column
xcol2 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out2 outb2 vdd vdd vdd vdd 0 kumiko_column
xcol3 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out3 outb3 vdd vdd vdd vdd 0 kumiko_column
xcol4 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out4 outb4 vdd vdd vdd vdd 0 kumiko_column
xcol5 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out5 outb5 vdd vdd vdd vdd 0 kumiko_column
xcol6 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out6 outb6 vdd vdd vdd vdd 0 kumiko_column
xcol7 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out7 outb7 vdd vdd vdd vdd 0 kumiko_column
xcol8 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out8 outb8 vdd vdd vdd vdd 0 kumiko_column
xcol9 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out9 outb9 vdd vdd vdd vdd 0 kumiko_column
xcol10 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out10 outb10 vdd vdd vdd vdd 0 kumiko_column
xcol11 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out11 outb11 vdd vdd vdd vdd 0 kumiko_column
xcol12 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out12 outb12 vdd vdd vdd vdd 0 kumiko_column
xcol13 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out13 outb13 vdd vdd vdd vdd 0 kumiko_column
xcol14 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out14 outb14 vdd vdd vdd vdd 0 kumiko_column
xcol15 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb_off sae_off 0 0 0 out15 outb15 vdd vdd vdd vdd 0 kumiko_column
vpchb_off pchb_off 0 {vdd}
vsae_off sae_off 0 0

* the other 15 rows, held off by their predecode line
xgate1 selb1 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf1 sel1 selb1 vdd 0 sg13g2_inv_2
xgdrv1 wlb1 sel1 vdd 0 sg13g2_inv_4
xdrv1 wlb1 wl1 vwld vdd 0 kumiko_wldrv
xclamp1 wl1 lo 0 kumiko_wlclamp
xgate2 selb2 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf2 sel2 selb2 vdd 0 sg13g2_inv_2
xgdrv2 wlb2 sel2 vdd 0 sg13g2_inv_4
xdrv2 wlb2 wl2 vwld vdd 0 kumiko_wldrv
xclamp2 wl2 lo 0 kumiko_wlclamp
xgate3 selb3 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf3 sel3 selb3 vdd 0 sg13g2_inv_2
xgdrv3 wlb3 sel3 vdd 0 sg13g2_inv_4
xdrv3 wlb3 wl3 vwld vdd 0 kumiko_wldrv
xclamp3 wl3 lo 0 kumiko_wlclamp
xgate4 selb4 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf4 sel4 selb4 vdd 0 sg13g2_inv_2
xgdrv4 wlb4 sel4 vdd 0 sg13g2_inv_4
xdrv4 wlb4 wl4 vwld vdd 0 kumiko_wldrv
xclamp4 wl4 lo 0 kumiko_wlclamp
xgate5 selb5 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf5 sel5 selb5 vdd 0 sg13g2_inv_2
xgdrv5 wlb5 sel5 vdd 0 sg13g2_inv_4
xdrv5 wlb5 wl5 vwld vdd 0 kumiko_wldrv
xclamp5 wl5 lo 0 kumiko_wlclamp
xgate6 selb6 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf6 sel6 selb6 vdd 0 sg13g2_inv_2
xgdrv6 wlb6 sel6 vdd 0 sg13g2_inv_4
xdrv6 wlb6 wl6 vwld vdd 0 kumiko_wldrv
xclamp6 wl6 lo 0 kumiko_wlclamp
xgate7 selb7 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf7 sel7 selb7 vdd 0 sg13g2_inv_2
xgdrv7 wlb7 sel7 vdd 0 sg13g2_inv_4
xdrv7 wlb7 wl7 vwld vdd 0 kumiko_wldrv
xclamp7 wl7 lo 0 kumiko_wlclamp
xgate8 selb8 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf8 sel8 selb8 vdd 0 sg13g2_inv_2
xgdrv8 wlb8 sel8 vdd 0 sg13g2_inv_4
xdrv8 wlb8 wl8 vwld vdd 0 kumiko_wldrv
xclamp8 wl8 lo 0 kumiko_wlclamp
xgate9 selb9 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf9 sel9 selb9 vdd 0 sg13g2_inv_2
xgdrv9 wlb9 sel9 vdd 0 sg13g2_inv_4
xdrv9 wlb9 wl9 vwld vdd 0 kumiko_wldrv
xclamp9 wl9 lo 0 kumiko_wlclamp
xgate10 selb10 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf10 sel10 selb10 vdd 0 sg13g2_inv_2
xgdrv10 wlb10 sel10 vdd 0 sg13g2_inv_4
xdrv10 wlb10 wl10 vwld vdd 0 kumiko_wldrv
xclamp10 wl10 lo 0 kumiko_wlclamp
xgate11 selb11 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf11 sel11 selb11 vdd 0 sg13g2_inv_2
xgdrv11 wlb11 sel11 vdd 0 sg13g2_inv_4
xdrv11 wlb11 wl11 vwld vdd 0 kumiko_wldrv
xclamp11 wl11 lo 0 kumiko_wlclamp
xgate12 selb12 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf12 sel12 selb12 vdd 0 sg13g2_inv_2
xgdrv12 wlb12 sel12 vdd 0 sg13g2_inv_4
xdrv12 wlb12 wl12 vwld vdd 0 kumiko_wldrv
xclamp12 wl12 lo 0 kumiko_wlclamp
xgate13 selb13 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf13 sel13 selb13 vdd 0 sg13g2_inv_2
xgdrv13 wlb13 sel13 vdd 0 sg13g2_inv_4
xdrv13 wlb13 wl13 vwld vdd 0 kumiko_wldrv
xclamp13 wl13 lo 0 kumiko_wlclamp
xgate14 selb14 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf14 sel14 selb14 vdd 0 sg13g2_inv_2
xgdrv14 wlb14 sel14 vdd 0 sg13g2_inv_4
xdrv14 wlb14 wl14 vwld vdd 0 kumiko_wldrv
xclamp14 wl14 lo 0 kumiko_wlclamp
xgate15 selb15 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf15 sel15 selb15 vdd 0 sg13g2_inv_2
xgdrv15 wlb15 sel15 vdd 0 sg13g2_inv_4
xdrv15 wlb15 wl15 vwld vdd 0 kumiko_wldrv
xclamp15 wl15 lo 0 kumiko_wlclamp

* Delay chain with its copy word line on VWLD, which rises with row 0 and
* cuts it after SAE. SAE's load (16 amplifiers, the strobe gate and 75 fF of
* wire) is lumped here, since it only sets when the word line falls.
xsed wlen hi del sae wlcut_n vwld vwlr vdd vdd 0 kumiko_sedelay
cwlcut wlcut_n 0 10f
csae sae 0 200f

* cells start at 0, so that none sits at its metastable point
.ic v(xcol0.q0)=0 v(xcol0.qb0)={vdd}
.ic v(xcol0.q1)=0 v(xcol0.qb1)={vdd}
.ic v(xcol0.q2)=0 v(xcol0.qb2)={vdd}
.ic v(xcol0.q3)=0 v(xcol0.qb3)={vdd}
.ic v(xcol0.q4)=0 v(xcol0.qb4)={vdd}
.ic v(xcol0.q5)=0 v(xcol0.qb5)={vdd}
.ic v(xcol0.q6)=0 v(xcol0.qb6)={vdd}
.ic v(xcol0.q7)=0 v(xcol0.qb7)={vdd}
.ic v(xcol0.q8)=0 v(xcol0.qb8)={vdd}
.ic v(xcol0.q9)=0 v(xcol0.qb9)={vdd}
.ic v(xcol0.q10)=0 v(xcol0.qb10)={vdd}
.ic v(xcol0.q11)=0 v(xcol0.qb11)={vdd}
.ic v(xcol0.q12)=0 v(xcol0.qb12)={vdd}
.ic v(xcol0.q13)=0 v(xcol0.qb13)={vdd}
.ic v(xcol0.q14)=0 v(xcol0.qb14)={vdd}
.ic v(xcol0.q15)=0 v(xcol0.qb15)={vdd}
.ic v(xcol1.q0)=0 v(xcol1.qb0)={vdd}
.ic v(xcol1.q1)=0 v(xcol1.qb1)={vdd}
.ic v(xcol1.q2)=0 v(xcol1.qb2)={vdd}
.ic v(xcol1.q3)=0 v(xcol1.qb3)={vdd}
.ic v(xcol1.q4)=0 v(xcol1.qb4)={vdd}
.ic v(xcol1.q5)=0 v(xcol1.qb5)={vdd}
.ic v(xcol1.q6)=0 v(xcol1.qb6)={vdd}
.ic v(xcol1.q7)=0 v(xcol1.qb7)={vdd}
.ic v(xcol1.q8)=0 v(xcol1.qb8)={vdd}
.ic v(xcol1.q9)=0 v(xcol1.qb9)={vdd}
.ic v(xcol1.q10)=0 v(xcol1.qb10)={vdd}
.ic v(xcol1.q11)=0 v(xcol1.qb11)={vdd}
.ic v(xcol1.q12)=0 v(xcol1.qb12)={vdd}
.ic v(xcol1.q13)=0 v(xcol1.qb13)={vdd}
.ic v(xcol1.q14)=0 v(xcol1.qb14)={vdd}
.ic v(xcol1.q15)=0 v(xcol1.qb15)={vdd}
.ic v(xcol2.q0)=0 v(xcol2.qb0)={vdd}
.ic v(xcol2.q1)=0 v(xcol2.qb1)={vdd}
.ic v(xcol2.q2)=0 v(xcol2.qb2)={vdd}
.ic v(xcol2.q3)=0 v(xcol2.qb3)={vdd}
.ic v(xcol2.q4)=0 v(xcol2.qb4)={vdd}
.ic v(xcol2.q5)=0 v(xcol2.qb5)={vdd}
.ic v(xcol2.q6)=0 v(xcol2.qb6)={vdd}
.ic v(xcol2.q7)=0 v(xcol2.qb7)={vdd}
.ic v(xcol2.q8)=0 v(xcol2.qb8)={vdd}
.ic v(xcol2.q9)=0 v(xcol2.qb9)={vdd}
.ic v(xcol2.q10)=0 v(xcol2.qb10)={vdd}
.ic v(xcol2.q11)=0 v(xcol2.qb11)={vdd}
.ic v(xcol2.q12)=0 v(xcol2.qb12)={vdd}
.ic v(xcol2.q13)=0 v(xcol2.qb13)={vdd}
.ic v(xcol2.q14)=0 v(xcol2.qb14)={vdd}
.ic v(xcol2.q15)=0 v(xcol2.qb15)={vdd}
.ic v(xcol3.q0)=0 v(xcol3.qb0)={vdd}
.ic v(xcol3.q1)=0 v(xcol3.qb1)={vdd}
.ic v(xcol3.q2)=0 v(xcol3.qb2)={vdd}
.ic v(xcol3.q3)=0 v(xcol3.qb3)={vdd}
.ic v(xcol3.q4)=0 v(xcol3.qb4)={vdd}
.ic v(xcol3.q5)=0 v(xcol3.qb5)={vdd}
.ic v(xcol3.q6)=0 v(xcol3.qb6)={vdd}
.ic v(xcol3.q7)=0 v(xcol3.qb7)={vdd}
.ic v(xcol3.q8)=0 v(xcol3.qb8)={vdd}
.ic v(xcol3.q9)=0 v(xcol3.qb9)={vdd}
.ic v(xcol3.q10)=0 v(xcol3.qb10)={vdd}
.ic v(xcol3.q11)=0 v(xcol3.qb11)={vdd}
.ic v(xcol3.q12)=0 v(xcol3.qb12)={vdd}
.ic v(xcol3.q13)=0 v(xcol3.qb13)={vdd}
.ic v(xcol3.q14)=0 v(xcol3.qb14)={vdd}
.ic v(xcol3.q15)=0 v(xcol3.qb15)={vdd}
.ic v(xcol4.q0)=0 v(xcol4.qb0)={vdd}
.ic v(xcol4.q1)=0 v(xcol4.qb1)={vdd}
.ic v(xcol4.q2)=0 v(xcol4.qb2)={vdd}
.ic v(xcol4.q3)=0 v(xcol4.qb3)={vdd}
.ic v(xcol4.q4)=0 v(xcol4.qb4)={vdd}
.ic v(xcol4.q5)=0 v(xcol4.qb5)={vdd}
.ic v(xcol4.q6)=0 v(xcol4.qb6)={vdd}
.ic v(xcol4.q7)=0 v(xcol4.qb7)={vdd}
.ic v(xcol4.q8)=0 v(xcol4.qb8)={vdd}
.ic v(xcol4.q9)=0 v(xcol4.qb9)={vdd}
.ic v(xcol4.q10)=0 v(xcol4.qb10)={vdd}
.ic v(xcol4.q11)=0 v(xcol4.qb11)={vdd}
.ic v(xcol4.q12)=0 v(xcol4.qb12)={vdd}
.ic v(xcol4.q13)=0 v(xcol4.qb13)={vdd}
.ic v(xcol4.q14)=0 v(xcol4.qb14)={vdd}
.ic v(xcol4.q15)=0 v(xcol4.qb15)={vdd}
.ic v(xcol5.q0)=0 v(xcol5.qb0)={vdd}
.ic v(xcol5.q1)=0 v(xcol5.qb1)={vdd}
.ic v(xcol5.q2)=0 v(xcol5.qb2)={vdd}
.ic v(xcol5.q3)=0 v(xcol5.qb3)={vdd}
.ic v(xcol5.q4)=0 v(xcol5.qb4)={vdd}
.ic v(xcol5.q5)=0 v(xcol5.qb5)={vdd}
.ic v(xcol5.q6)=0 v(xcol5.qb6)={vdd}
.ic v(xcol5.q7)=0 v(xcol5.qb7)={vdd}
.ic v(xcol5.q8)=0 v(xcol5.qb8)={vdd}
.ic v(xcol5.q9)=0 v(xcol5.qb9)={vdd}
.ic v(xcol5.q10)=0 v(xcol5.qb10)={vdd}
.ic v(xcol5.q11)=0 v(xcol5.qb11)={vdd}
.ic v(xcol5.q12)=0 v(xcol5.qb12)={vdd}
.ic v(xcol5.q13)=0 v(xcol5.qb13)={vdd}
.ic v(xcol5.q14)=0 v(xcol5.qb14)={vdd}
.ic v(xcol5.q15)=0 v(xcol5.qb15)={vdd}
.ic v(xcol6.q0)=0 v(xcol6.qb0)={vdd}
.ic v(xcol6.q1)=0 v(xcol6.qb1)={vdd}
.ic v(xcol6.q2)=0 v(xcol6.qb2)={vdd}
.ic v(xcol6.q3)=0 v(xcol6.qb3)={vdd}
.ic v(xcol6.q4)=0 v(xcol6.qb4)={vdd}
.ic v(xcol6.q5)=0 v(xcol6.qb5)={vdd}
.ic v(xcol6.q6)=0 v(xcol6.qb6)={vdd}
.ic v(xcol6.q7)=0 v(xcol6.qb7)={vdd}
.ic v(xcol6.q8)=0 v(xcol6.qb8)={vdd}
.ic v(xcol6.q9)=0 v(xcol6.qb9)={vdd}
.ic v(xcol6.q10)=0 v(xcol6.qb10)={vdd}
.ic v(xcol6.q11)=0 v(xcol6.qb11)={vdd}
.ic v(xcol6.q12)=0 v(xcol6.qb12)={vdd}
.ic v(xcol6.q13)=0 v(xcol6.qb13)={vdd}
.ic v(xcol6.q14)=0 v(xcol6.qb14)={vdd}
.ic v(xcol6.q15)=0 v(xcol6.qb15)={vdd}
.ic v(xcol7.q0)=0 v(xcol7.qb0)={vdd}
.ic v(xcol7.q1)=0 v(xcol7.qb1)={vdd}
.ic v(xcol7.q2)=0 v(xcol7.qb2)={vdd}
.ic v(xcol7.q3)=0 v(xcol7.qb3)={vdd}
.ic v(xcol7.q4)=0 v(xcol7.qb4)={vdd}
.ic v(xcol7.q5)=0 v(xcol7.qb5)={vdd}
.ic v(xcol7.q6)=0 v(xcol7.qb6)={vdd}
.ic v(xcol7.q7)=0 v(xcol7.qb7)={vdd}
.ic v(xcol7.q8)=0 v(xcol7.qb8)={vdd}
.ic v(xcol7.q9)=0 v(xcol7.qb9)={vdd}
.ic v(xcol7.q10)=0 v(xcol7.qb10)={vdd}
.ic v(xcol7.q11)=0 v(xcol7.qb11)={vdd}
.ic v(xcol7.q12)=0 v(xcol7.qb12)={vdd}
.ic v(xcol7.q13)=0 v(xcol7.qb13)={vdd}
.ic v(xcol7.q14)=0 v(xcol7.qb14)={vdd}
.ic v(xcol7.q15)=0 v(xcol7.qb15)={vdd}
.ic v(xcol8.q0)=0 v(xcol8.qb0)={vdd}
.ic v(xcol8.q1)=0 v(xcol8.qb1)={vdd}
.ic v(xcol8.q2)=0 v(xcol8.qb2)={vdd}
.ic v(xcol8.q3)=0 v(xcol8.qb3)={vdd}
.ic v(xcol8.q4)=0 v(xcol8.qb4)={vdd}
.ic v(xcol8.q5)=0 v(xcol8.qb5)={vdd}
.ic v(xcol8.q6)=0 v(xcol8.qb6)={vdd}
.ic v(xcol8.q7)=0 v(xcol8.qb7)={vdd}
.ic v(xcol8.q8)=0 v(xcol8.qb8)={vdd}
.ic v(xcol8.q9)=0 v(xcol8.qb9)={vdd}
.ic v(xcol8.q10)=0 v(xcol8.qb10)={vdd}
.ic v(xcol8.q11)=0 v(xcol8.qb11)={vdd}
.ic v(xcol8.q12)=0 v(xcol8.qb12)={vdd}
.ic v(xcol8.q13)=0 v(xcol8.qb13)={vdd}
.ic v(xcol8.q14)=0 v(xcol8.qb14)={vdd}
.ic v(xcol8.q15)=0 v(xcol8.qb15)={vdd}
.ic v(xcol9.q0)=0 v(xcol9.qb0)={vdd}
.ic v(xcol9.q1)=0 v(xcol9.qb1)={vdd}
.ic v(xcol9.q2)=0 v(xcol9.qb2)={vdd}
.ic v(xcol9.q3)=0 v(xcol9.qb3)={vdd}
.ic v(xcol9.q4)=0 v(xcol9.qb4)={vdd}
.ic v(xcol9.q5)=0 v(xcol9.qb5)={vdd}
.ic v(xcol9.q6)=0 v(xcol9.qb6)={vdd}
.ic v(xcol9.q7)=0 v(xcol9.qb7)={vdd}
.ic v(xcol9.q8)=0 v(xcol9.qb8)={vdd}
.ic v(xcol9.q9)=0 v(xcol9.qb9)={vdd}
.ic v(xcol9.q10)=0 v(xcol9.qb10)={vdd}
.ic v(xcol9.q11)=0 v(xcol9.qb11)={vdd}
.ic v(xcol9.q12)=0 v(xcol9.qb12)={vdd}
.ic v(xcol9.q13)=0 v(xcol9.qb13)={vdd}
.ic v(xcol9.q14)=0 v(xcol9.qb14)={vdd}
.ic v(xcol9.q15)=0 v(xcol9.qb15)={vdd}
.ic v(xcol10.q0)=0 v(xcol10.qb0)={vdd}
.ic v(xcol10.q1)=0 v(xcol10.qb1)={vdd}
.ic v(xcol10.q2)=0 v(xcol10.qb2)={vdd}
.ic v(xcol10.q3)=0 v(xcol10.qb3)={vdd}
.ic v(xcol10.q4)=0 v(xcol10.qb4)={vdd}
.ic v(xcol10.q5)=0 v(xcol10.qb5)={vdd}
.ic v(xcol10.q6)=0 v(xcol10.qb6)={vdd}
.ic v(xcol10.q7)=0 v(xcol10.qb7)={vdd}
.ic v(xcol10.q8)=0 v(xcol10.qb8)={vdd}
.ic v(xcol10.q9)=0 v(xcol10.qb9)={vdd}
.ic v(xcol10.q10)=0 v(xcol10.qb10)={vdd}
.ic v(xcol10.q11)=0 v(xcol10.qb11)={vdd}
.ic v(xcol10.q12)=0 v(xcol10.qb12)={vdd}
.ic v(xcol10.q13)=0 v(xcol10.qb13)={vdd}
.ic v(xcol10.q14)=0 v(xcol10.qb14)={vdd}
.ic v(xcol10.q15)=0 v(xcol10.qb15)={vdd}
.ic v(xcol11.q0)=0 v(xcol11.qb0)={vdd}
.ic v(xcol11.q1)=0 v(xcol11.qb1)={vdd}
.ic v(xcol11.q2)=0 v(xcol11.qb2)={vdd}
.ic v(xcol11.q3)=0 v(xcol11.qb3)={vdd}
.ic v(xcol11.q4)=0 v(xcol11.qb4)={vdd}
.ic v(xcol11.q5)=0 v(xcol11.qb5)={vdd}
.ic v(xcol11.q6)=0 v(xcol11.qb6)={vdd}
.ic v(xcol11.q7)=0 v(xcol11.qb7)={vdd}
.ic v(xcol11.q8)=0 v(xcol11.qb8)={vdd}
.ic v(xcol11.q9)=0 v(xcol11.qb9)={vdd}
.ic v(xcol11.q10)=0 v(xcol11.qb10)={vdd}
.ic v(xcol11.q11)=0 v(xcol11.qb11)={vdd}
.ic v(xcol11.q12)=0 v(xcol11.qb12)={vdd}
.ic v(xcol11.q13)=0 v(xcol11.qb13)={vdd}
.ic v(xcol11.q14)=0 v(xcol11.qb14)={vdd}
.ic v(xcol11.q15)=0 v(xcol11.qb15)={vdd}
.ic v(xcol12.q0)=0 v(xcol12.qb0)={vdd}
.ic v(xcol12.q1)=0 v(xcol12.qb1)={vdd}
.ic v(xcol12.q2)=0 v(xcol12.qb2)={vdd}
.ic v(xcol12.q3)=0 v(xcol12.qb3)={vdd}
.ic v(xcol12.q4)=0 v(xcol12.qb4)={vdd}
.ic v(xcol12.q5)=0 v(xcol12.qb5)={vdd}
.ic v(xcol12.q6)=0 v(xcol12.qb6)={vdd}
.ic v(xcol12.q7)=0 v(xcol12.qb7)={vdd}
.ic v(xcol12.q8)=0 v(xcol12.qb8)={vdd}
.ic v(xcol12.q9)=0 v(xcol12.qb9)={vdd}
.ic v(xcol12.q10)=0 v(xcol12.qb10)={vdd}
.ic v(xcol12.q11)=0 v(xcol12.qb11)={vdd}
.ic v(xcol12.q12)=0 v(xcol12.qb12)={vdd}
.ic v(xcol12.q13)=0 v(xcol12.qb13)={vdd}
.ic v(xcol12.q14)=0 v(xcol12.qb14)={vdd}
.ic v(xcol12.q15)=0 v(xcol12.qb15)={vdd}
.ic v(xcol13.q0)=0 v(xcol13.qb0)={vdd}
.ic v(xcol13.q1)=0 v(xcol13.qb1)={vdd}
.ic v(xcol13.q2)=0 v(xcol13.qb2)={vdd}
.ic v(xcol13.q3)=0 v(xcol13.qb3)={vdd}
.ic v(xcol13.q4)=0 v(xcol13.qb4)={vdd}
.ic v(xcol13.q5)=0 v(xcol13.qb5)={vdd}
.ic v(xcol13.q6)=0 v(xcol13.qb6)={vdd}
.ic v(xcol13.q7)=0 v(xcol13.qb7)={vdd}
.ic v(xcol13.q8)=0 v(xcol13.qb8)={vdd}
.ic v(xcol13.q9)=0 v(xcol13.qb9)={vdd}
.ic v(xcol13.q10)=0 v(xcol13.qb10)={vdd}
.ic v(xcol13.q11)=0 v(xcol13.qb11)={vdd}
.ic v(xcol13.q12)=0 v(xcol13.qb12)={vdd}
.ic v(xcol13.q13)=0 v(xcol13.qb13)={vdd}
.ic v(xcol13.q14)=0 v(xcol13.qb14)={vdd}
.ic v(xcol13.q15)=0 v(xcol13.qb15)={vdd}
.ic v(xcol14.q0)=0 v(xcol14.qb0)={vdd}
.ic v(xcol14.q1)=0 v(xcol14.qb1)={vdd}
.ic v(xcol14.q2)=0 v(xcol14.qb2)={vdd}
.ic v(xcol14.q3)=0 v(xcol14.qb3)={vdd}
.ic v(xcol14.q4)=0 v(xcol14.qb4)={vdd}
.ic v(xcol14.q5)=0 v(xcol14.qb5)={vdd}
.ic v(xcol14.q6)=0 v(xcol14.qb6)={vdd}
.ic v(xcol14.q7)=0 v(xcol14.qb7)={vdd}
.ic v(xcol14.q8)=0 v(xcol14.qb8)={vdd}
.ic v(xcol14.q9)=0 v(xcol14.qb9)={vdd}
.ic v(xcol14.q10)=0 v(xcol14.qb10)={vdd}
.ic v(xcol14.q11)=0 v(xcol14.qb11)={vdd}
.ic v(xcol14.q12)=0 v(xcol14.qb12)={vdd}
.ic v(xcol14.q13)=0 v(xcol14.qb13)={vdd}
.ic v(xcol14.q14)=0 v(xcol14.qb14)={vdd}
.ic v(xcol14.q15)=0 v(xcol14.qb15)={vdd}
.ic v(xcol15.q0)=0 v(xcol15.qb0)={vdd}
.ic v(xcol15.q1)=0 v(xcol15.qb1)={vdd}
.ic v(xcol15.q2)=0 v(xcol15.qb2)={vdd}
.ic v(xcol15.q3)=0 v(xcol15.qb3)={vdd}
.ic v(xcol15.q4)=0 v(xcol15.qb4)={vdd}
.ic v(xcol15.q5)=0 v(xcol15.qb5)={vdd}
.ic v(xcol15.q6)=0 v(xcol15.qb6)={vdd}
.ic v(xcol15.q7)=0 v(xcol15.qb7)={vdd}
.ic v(xcol15.q8)=0 v(xcol15.qb8)={vdd}
.ic v(xcol15.q9)=0 v(xcol15.qb9)={vdd}
.ic v(xcol15.q10)=0 v(xcol15.qb10)={vdd}
.ic v(xcol15.q11)=0 v(xcol15.qb11)={vdd}
.ic v(xcol15.q12)=0 v(xcol15.qb12)={vdd}
.ic v(xcol15.q13)=0 v(xcol15.qb13)={vdd}
.ic v(xcol15.q14)=0 v(xcol15.qb14)={vdd}
.ic v(xcol15.q15)=0 v(xcol15.qb15)={vdd}

.options klu method=gear reltol=1e-4
.save v(vdd) v(wlen) v(wl0) v(vwld) v(vwlr) v(sae)

.control
tran 2p 3n

* seed every figure with a value that fails its row
let wl_rise_ps = 1e6
let wl_delay_ps = 1e6
let rail_droop_mv = 1e6

* word line swing from 0 V to the settled rail
meas tran supply find v(vdd) at=0.1n
meas tran v_rail find v(vwld) at=0.1n
let half = supply / 2
let wl_10 = 0.1 * v_rail
let wl_50 = 0.5 * v_rail
let wl_90 = 0.9 * v_rail

* 10 to 90% rise, and the delay from WLEN at the gate's input
meas tran t_in when v(wlen)=half rise=1
meas tran t_10 when v(wl0)=wl_10 rise=1
meas tran t_50 when v(wl0)=wl_50 rise=1
meas tran t_90 when v(wl0)=wl_90 rise=1
let wl_rise_ps = (t_90 - t_10) * 1e12
let wl_delay_ps = (t_50 - t_in) * 1e12
print wl_rise_ps wl_delay_ps

* VWLR's dip while the row and the copy rise, up to the cut
meas tran t_cut when v(wl0)=wl_50 fall=1
meas tran v_low min v(vwlr) from=$&t_in to=$&t_cut
let rail_droop_mv = (v_rail - v_low) * 1000
print rail_droop_mv
.endc
.end
