Word line rise from the decoder's final gate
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

* selected row 0: final gate, driver, clamp off
xtie hi vdd 0 sg13g2_tiehi
xtielo lo vdd 0 sg13g2_tielo
xgate0 wlb0 hi hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv0 wlb0 wl0 vwld vdd 0 kumiko_wldrv
xclamp0 wl0 lo 0 kumiko_wlclamp

* Row load: the access gates of 16 cells on precharged bitlines and the word
* line wire, 0.8 fF in each of the 16 drawn slices (the extracted slice)
xcell0 vdd vdd wl0 q0 qb0 vdd 0 kumiko_bitcell
xcell1 vdd vdd wl0 q1 qb1 vdd 0 kumiko_bitcell
xcell2 vdd vdd wl0 q2 qb2 vdd 0 kumiko_bitcell
xcell3 vdd vdd wl0 q3 qb3 vdd 0 kumiko_bitcell
xcell4 vdd vdd wl0 q4 qb4 vdd 0 kumiko_bitcell
xcell5 vdd vdd wl0 q5 qb5 vdd 0 kumiko_bitcell
xcell6 vdd vdd wl0 q6 qb6 vdd 0 kumiko_bitcell
xcell7 vdd vdd wl0 q7 qb7 vdd 0 kumiko_bitcell
xcell8 vdd vdd wl0 q8 qb8 vdd 0 kumiko_bitcell
xcell9 vdd vdd wl0 q9 qb9 vdd 0 kumiko_bitcell
xcell10 vdd vdd wl0 q10 qb10 vdd 0 kumiko_bitcell
xcell11 vdd vdd wl0 q11 qb11 vdd 0 kumiko_bitcell
xcell12 vdd vdd wl0 q12 qb12 vdd 0 kumiko_bitcell
xcell13 vdd vdd wl0 q13 qb13 vdd 0 kumiko_bitcell
xcell14 vdd vdd wl0 q14 qb14 vdd 0 kumiko_bitcell
xcell15 vdd vdd wl0 q15 qb15 vdd 0 kumiko_bitcell
cwl wl0 0 13f

* the other 15 rows, held off by their predecode line; their cells are left
* out because their word lines stay at 0 V
xgate1 wlb1 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv1 wlb1 wl1 vwld vdd 0 kumiko_wldrv
xclamp1 wl1 lo 0 kumiko_wlclamp
xgate2 wlb2 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv2 wlb2 wl2 vwld vdd 0 kumiko_wldrv
xclamp2 wl2 lo 0 kumiko_wlclamp
xgate3 wlb3 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv3 wlb3 wl3 vwld vdd 0 kumiko_wldrv
xclamp3 wl3 lo 0 kumiko_wlclamp
xgate4 wlb4 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv4 wlb4 wl4 vwld vdd 0 kumiko_wldrv
xclamp4 wl4 lo 0 kumiko_wlclamp
xgate5 wlb5 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv5 wlb5 wl5 vwld vdd 0 kumiko_wldrv
xclamp5 wl5 lo 0 kumiko_wlclamp
xgate6 wlb6 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv6 wlb6 wl6 vwld vdd 0 kumiko_wldrv
xclamp6 wl6 lo 0 kumiko_wlclamp
xgate7 wlb7 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv7 wlb7 wl7 vwld vdd 0 kumiko_wldrv
xclamp7 wl7 lo 0 kumiko_wlclamp
xgate8 wlb8 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv8 wlb8 wl8 vwld vdd 0 kumiko_wldrv
xclamp8 wl8 lo 0 kumiko_wlclamp
xgate9 wlb9 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv9 wlb9 wl9 vwld vdd 0 kumiko_wldrv
xclamp9 wl9 lo 0 kumiko_wlclamp
xgate10 wlb10 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv10 wlb10 wl10 vwld vdd 0 kumiko_wldrv
xclamp10 wl10 lo 0 kumiko_wlclamp
xgate11 wlb11 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv11 wlb11 wl11 vwld vdd 0 kumiko_wldrv
xclamp11 wl11 lo 0 kumiko_wlclamp
xgate12 wlb12 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv12 wlb12 wl12 vwld vdd 0 kumiko_wldrv
xclamp12 wl12 lo 0 kumiko_wlclamp
xgate13 wlb13 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv13 wlb13 wl13 vwld vdd 0 kumiko_wldrv
xclamp13 wl13 lo 0 kumiko_wlclamp
xgate14 wlb14 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv14 wlb14 wl14 vwld vdd 0 kumiko_wldrv
xclamp14 wl14 lo 0 kumiko_wlclamp
xgate15 wlb15 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv15 wlb15 wl15 vwld vdd 0 kumiko_wldrv
xclamp15 wl15 lo 0 kumiko_wlclamp

* Delay chain with its copy word line on VWLD, which rises with row 0 and
* cuts it after SAE. SAE's load (16 amplifiers, the strobe gate and 75 fF of
* wire) is lumped here, since it only sets when the word line falls.
xsed wlen hi del sae wlcut_n vwld vdd vdd 0 kumiko_sedelay
cwlcut wlcut_n 0 10f
csae sae 0 200f

* cells start at 0, so that none sits at its metastable point
.ic v(q0)=0 v(qb0)={vdd}
.ic v(q1)=0 v(qb1)={vdd}
.ic v(q2)=0 v(qb2)={vdd}
.ic v(q3)=0 v(qb3)={vdd}
.ic v(q4)=0 v(qb4)={vdd}
.ic v(q5)=0 v(qb5)={vdd}
.ic v(q6)=0 v(qb6)={vdd}
.ic v(q7)=0 v(qb7)={vdd}
.ic v(q8)=0 v(qb8)={vdd}
.ic v(q9)=0 v(qb9)={vdd}
.ic v(q10)=0 v(qb10)={vdd}
.ic v(q11)=0 v(qb11)={vdd}
.ic v(q12)=0 v(qb12)={vdd}
.ic v(q13)=0 v(qb13)={vdd}
.ic v(q14)=0 v(qb14)={vdd}
.ic v(q15)=0 v(qb15)={vdd}

.options klu method=gear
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
