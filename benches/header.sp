Header inrush at wake-up, droop at the precharge after a write, off leakage
.include spice/kumiko_column.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice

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
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din0 dinb0 out0 outb0 bl0 blb0 vddp vdd 0 kumiko_column
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din1 dinb1 out1 outb1 bl1 blb1 vddp vdd 0 kumiko_column
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din2 dinb2 out2 outb2 bl2 blb2 vddp vdd 0 kumiko_column
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din3 dinb3 out3 outb3 bl3 blb3 vddp vdd 0 kumiko_column
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din4 dinb4 out4 outb4 bl4 blb4 vddp vdd 0 kumiko_column
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din5 dinb5 out5 outb5 bl5 blb5 vddp vdd 0 kumiko_column
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din6 dinb6 out6 outb6 bl6 blb6 vddp vdd 0 kumiko_column
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din7 dinb7 out7 outb7 bl7 blb7 vddp vdd 0 kumiko_column
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din8 dinb8 out8 outb8 bl8 blb8 vddp vdd 0 kumiko_column
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din9 dinb9 out9 outb9 bl9 blb9 vddp vdd 0 kumiko_column
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din10 dinb10 out10 outb10 bl10 blb10 vddp vdd 0 kumiko_column
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din11 dinb11 out11 outb11 bl11 blb11 vddp vdd 0 kumiko_column
xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din12 dinb12 out12 outb12 bl12 blb12 vddp vdd 0 kumiko_column
xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din13 dinb13 out13 outb13 bl13 blb13 vddp vdd 0 kumiko_column
xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din14 dinb14 out14 outb14 bl14 blb14 vddp vdd 0 kumiko_column
xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb sae wde din15 dinb15 out15 outb15 bl15 blb15 vddp vdd 0 kumiko_column

* The periphery on VDDP as in the macro: input registers and phases,
* decoder, delay chain and output latches, with the control nets' wire.
* The word line drivers and the copy sit on VWLD, which a write holds at VDD.
xctrl clk cs we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ prst_n ready iso_n rd del sae
+ a3r a3r_n a2r a2r_n a1r a1r_n a0r a0r_n wlen pchb wde write rds
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ dinb15 dinb14 dinb13 dinb12 dinb11 dinb10 dinb9 dinb8 dinb7 dinb6 dinb5 dinb4 dinb3 dinb2 dinb1 dinb0
+ vddp vdd 0 kumiko_ctrl
xout out15 out14 out13 out12 out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1 out0
+ outb15 outb14 outb13 outb12 outb11 outb10 outb9 outb8 outb7 outb6 outb5 outb4 outb3 outb2 outb1 outb0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ rds iso_n vddp vdd 0 kumiko_outlatch
xdec a3r a3r_n a2r a2r_n a1r a1r_n a0r a0r_n wlen wlcut_n
+ wlb15 wlb14 wlb13 wlb12 wlb11 wlb10 wlb9 wlb8 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0
+ vddp 0 kumiko_decoder
xsed wlen rd del sae wlcut_n vdd vdd vddp vdd 0 kumiko_sedelay
cwlcut wlcut_n 0 10f
cpchb pchb 0 5f
csae sae 0 5f
cwde wde 0 5f
xdrv0 wlb0 wl0 vdd vdd 0 kumiko_wldrv
cwl0 wl0 0 30f
xdrv1 wlb1 wl1 vdd vdd 0 kumiko_wldrv
cwl1 wl1 0 30f
xdrv2 wlb2 wl2 vdd vdd 0 kumiko_wldrv
cwl2 wl2 0 30f
xdrv3 wlb3 wl3 vdd vdd 0 kumiko_wldrv
cwl3 wl3 0 30f
xdrv4 wlb4 wl4 vdd vdd 0 kumiko_wldrv
cwl4 wl4 0 30f
xdrv5 wlb5 wl5 vdd vdd 0 kumiko_wldrv
cwl5 wl5 0 30f
xdrv6 wlb6 wl6 vdd vdd 0 kumiko_wldrv
cwl6 wl6 0 30f
xdrv7 wlb7 wl7 vdd vdd 0 kumiko_wldrv
cwl7 wl7 0 30f
xdrv8 wlb8 wl8 vdd vdd 0 kumiko_wldrv
cwl8 wl8 0 30f
xdrv9 wlb9 wl9 vdd vdd 0 kumiko_wldrv
cwl9 wl9 0 30f
xdrv10 wlb10 wl10 vdd vdd 0 kumiko_wldrv
cwl10 wl10 0 30f
xdrv11 wlb11 wl11 vdd vdd 0 kumiko_wldrv
cwl11 wl11 0 30f
xdrv12 wlb12 wl12 vdd vdd 0 kumiko_wldrv
cwl12 wl12 0 30f
xdrv13 wlb13 wl13 vdd vdd 0 kumiko_wldrv
cwl13 wl13 0 30f
xdrv14 wlb14 wl14 vdd vdd 0 kumiko_wldrv
cwl14 wl14 0 30f
xdrv15 wlb15 wl15 vdd vdd 0 kumiko_wldrv
cwl15 wl15 0 30f
cdin0 din0 0 5f
cdinb0 dinb0 0 5f
cdin1 din1 0 5f
cdinb1 dinb1 0 5f
cdin2 din2 0 5f
cdinb2 dinb2 0 5f
cdin3 din3 0 5f
cdinb3 dinb3 0 5f
cdin4 din4 0 5f
cdinb4 dinb4 0 5f
cdin5 din5 0 5f
cdinb5 dinb5 0 5f
cdin6 din6 0 5f
cdinb6 dinb6 0 5f
cdin7 din7 0 5f
cdinb7 dinb7 0 5f
cdin8 din8 0 5f
cdinb8 dinb8 0 5f
cdin9 din9 0 5f
cdinb9 dinb9 0 5f
cdin10 din10 0 5f
cdinb10 dinb10 0 5f
cdin11 din11 0 5f
cdinb11 dinb11 0 5f
cdin12 din12 0 5f
cdinb12 dinb12 0 5f
cdin13 din13 0 5f
cdinb13 dinb13 0 5f
cdin14 din14 0 5f
cdinb14 dinb14 0 5f
cdin15 din15 0 5f
cdinb15 dinb15 0 5f

* Sequencer outputs from 200 ohm sources on VDD: the periphery reset, the
* isolation and READY release at E2 with the main segments. CLK runs at
* 100 MHz from the start, E1 at 2 ns, as in the macro asleep.
vclk clk_gen 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 4.9n 10n)
vawake awake_gen 0 pwl(0 0 12.2n 0 12.3n {vdd})
rclk clk_gen clk_r 200
rawake awake_gen awake_r 200
cclk clk_r 0 20f
cawake awake_r 0 20f
xbclk clk clk_r vdd 0 sg13g2_buf_1
xbprst prst_n awake_r vdd 0 sg13g2_buf_1
xbiso iso_n awake_r vdd 0 sg13g2_buf_1
xbready ready awake_r vdd 0 sg13g2_buf_1

* A write of zeros to word 0 at E3 = 22 ns, its inputs moved 2.5 ns before
* the edge: every BL of the 16 slices falls to 0 V while WDE is high, and the
* precharge that follows recharges them all at once.
vreq req_gen 0 pwl(0 0 19.5n 0 19.6n {vdd} 29.5n {vdd} 29.6n 0)
rreq req_gen req_r 200
creq req_r 0 20f
xbcs cs req_r vdd 0 sg13g2_buf_1
xbwe we req_r vdd 0 sg13g2_buf_1
ra3 a3 0 200
ra2 a2 0 200
ra1 a1 0 200
ra0 a0 0 200
rd15 d15 0 200
rd14 d14 0 200
rd13 d13 0 200
rd12 d12 0 200
rd11 d11 0 200
rd10 d10 0 200
rd9 d9 0 200
rd8 d8 0 200
rd7 d7 0 200
rd6 d6 0 200
rd5 d5 0 200
rd4 d4 0 200
rd3 d3 0 200
rd2 d2 0 200
rd1 d1 0 200
rd0 d0 0 200

* Off leakage: a second header with every segment off and its VDDP held at
* 0 V, as after a long sleep
vleak vdd vdd_off 0
voff vddp_off 0 0
xhdroff vdd_off vddp_off vdd vdd vdd vdd kumiko_header

* asleep: VDDP and every periphery node at 0 V, cells settled at 0
.ic v(vddp)=0
.ic v(xout.xo0.lq)=0
.ic v(xout.xo1.lq)=0
.ic v(xout.xo2.lq)=0
.ic v(xout.xo3.lq)=0
.ic v(xout.xo4.lq)=0
.ic v(xout.xo5.lq)=0
.ic v(xout.xo6.lq)=0
.ic v(xout.xo7.lq)=0
.ic v(xout.xo8.lq)=0
.ic v(xout.xo9.lq)=0
.ic v(xout.xo10.lq)=0
.ic v(xout.xo11.lq)=0
.ic v(xout.xo12.lq)=0
.ic v(xout.xo13.lq)=0
.ic v(xout.xo14.lq)=0
.ic v(xout.xo15.lq)=0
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
tran 10p 36n 0 50p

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
