* kumiko-sram single-cell write bench
.include spice/kumiko_column.spice
.include spice/kumiko_sedelay.spice

* the drawn column, which carries its own bitline wire, cell 0 under test
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl0 pchb sae wde din dinb out outb bl blb vdd vdd 0 kumiko_column
vdd vdd 0 {vdd}

* decoder gate and row driver on the full supply, as in a write
xtie hi vdd 0 sg13g2_tiehi
xgate wlb hi hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdriver wlb wl0 vdd vdd 0 kumiko_wldrv
* word line wire across the other 15 columns
cwl wl0 0 12f

* the row's cells in the other 15 columns, bitlines precharged
xrow1 vdd vdd wl0 rq1 rqb1 vdd 0 kumiko_bitcell
xrow2 vdd vdd wl0 rq2 rqb2 vdd 0 kumiko_bitcell
xrow3 vdd vdd wl0 rq3 rqb3 vdd 0 kumiko_bitcell
xrow4 vdd vdd wl0 rq4 rqb4 vdd 0 kumiko_bitcell
xrow5 vdd vdd wl0 rq5 rqb5 vdd 0 kumiko_bitcell
xrow6 vdd vdd wl0 rq6 rqb6 vdd 0 kumiko_bitcell
xrow7 vdd vdd wl0 rq7 rqb7 vdd 0 kumiko_bitcell
xrow8 vdd vdd wl0 rq8 rqb8 vdd 0 kumiko_bitcell
xrow9 vdd vdd wl0 rq9 rqb9 vdd 0 kumiko_bitcell
xrow10 vdd vdd wl0 rq10 rqb10 vdd 0 kumiko_bitcell
xrow11 vdd vdd wl0 rq11 rqb11 vdd 0 kumiko_bitcell
xrow12 vdd vdd wl0 rq12 rqb12 vdd 0 kumiko_bitcell
xrow13 vdd vdd wl0 rq13 rqb13 vdd 0 kumiko_bitcell
xrow14 vdd vdd wl0 rq14 rqb14 vdd 0 kumiko_bitcell
xrow15 vdd vdd wl0 rq15 rqb15 vdd 0 kumiko_bitcell

* Write phase and its gates as the control has them, from a clock through
* 200 ohm: two writes, 0 then 1, each ended in the control's own order.
vclk clk_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.9n 6n)
rclk clk_src clk_r 200
cclk clk_r 0 20f
xbclk clk clk_r vdd 0 sg13g2_buf_1
xph ph clk hi vdd 0 sg13g2_and2_2
xrd rd clk 0 hi vdd 0 sg13g2_and3_1
xwlen wlen ph vdd 0 sg13g2_buf_4
xsed wlen rd del sae wlcut_n vdd vdd vdd vdd 0 kumiko_sedelay
xwdeh wde_hold ph del vdd 0 sg13g2_or2_1
xwde wde0 wde_hold hi vdd 0 sg13g2_and2_1
xwdebuf wde wde0 vdd 0 sg13g2_buf_4
xpchh pch_hold ph wde vdd 0 sg13g2_or2_1
xpch pchb pch_hold vdd 0 sg13g2_buf_4

* data through 200 ohm, as from the data register
vdin din_gen 0 pwl(0 0 5.5n 0 5.6n {vdd})
rdin din_gen din_src 200
xbdin din din_src vdd 0 sg13g2_buf_1
xbdinb dinb din vdd 0 sg13g2_inv_1

* cell 0 starts at 1, so the first write moves it to 0 and the second back to 1,
* and the other cells hold 0 so that none starts at its metastable point
.ic v(xcol.q0)={vdd} v(xcol.qb0)=0
.ic v(xcol.q1)=0 v(xcol.qb1)={vdd}
.ic v(xcol.q2)=0 v(xcol.qb2)={vdd}
.ic v(xcol.q3)=0 v(xcol.qb3)={vdd}
.ic v(xcol.q4)=0 v(xcol.qb4)={vdd}
.ic v(xcol.q5)=0 v(xcol.qb5)={vdd}
.ic v(xcol.q6)=0 v(xcol.qb6)={vdd}
.ic v(xcol.q7)=0 v(xcol.qb7)={vdd}
.ic v(xcol.q8)=0 v(xcol.qb8)={vdd}
.ic v(xcol.q9)=0 v(xcol.qb9)={vdd}
.ic v(xcol.q10)=0 v(xcol.qb10)={vdd}
.ic v(xcol.q11)=0 v(xcol.qb11)={vdd}
.ic v(xcol.q12)=0 v(xcol.qb12)={vdd}
.ic v(xcol.q13)=0 v(xcol.qb13)={vdd}
.ic v(xcol.q14)=0 v(xcol.qb14)={vdd}
.ic v(xcol.q15)=0 v(xcol.qb15)={vdd}

.ic v(rq1)=0 v(rqb1)={vdd}
.ic v(rq2)=0 v(rqb2)={vdd}
.ic v(rq3)=0 v(rqb3)={vdd}
.ic v(rq4)=0 v(rqb4)={vdd}
.ic v(rq5)=0 v(rqb5)={vdd}
.ic v(rq6)=0 v(rqb6)={vdd}
.ic v(rq7)=0 v(rqb7)={vdd}
.ic v(rq8)=0 v(rqb8)={vdd}
.ic v(rq9)=0 v(rqb9)={vdd}
.ic v(rq10)=0 v(rqb10)={vdd}
.ic v(rq11)=0 v(rqb11)={vdd}
.ic v(rq12)=0 v(rqb12)={vdd}
.ic v(rq13)=0 v(rqb13)={vdd}
.ic v(rq14)=0 v(rqb14)={vdd}
.ic v(rq15)=0 v(rqb15)={vdd}

.options klu method=gear reltol=1e-4
.control
tran 10p 12n

meas tran supply find v(vdd) at=0.5n
let half = supply / 2

* seed every figure with a value that fails its row
let bl_low_mv = 1e6
let wl_to_precharge_ps = -1e6
let wl_overshoot_mv = 1e6

* bitline of the zero side 0.5 ns after WDE
meas tran t_wde0 when v(wde)=half rise=1
meas tran t_wde1 when v(wde)=half rise=2
let t_check0 = t_wde0 + 0.5n
let t_check1 = t_wde1 + 0.5n
meas tran bl_zero find v(bl) at=$&t_check0
meas tran blb_one find v(blb) at=$&t_check1
let bl_low_mv = bl_zero * 1000
if blb_one > bl_zero
  let bl_low_mv = blb_one * 1000
end
print bl_low_mv

* end of each write: word line off, then WDE off, then precharge on
meas tran t_wl_off0 when v(wl0)=half fall=1
meas tran t_wl_off1 when v(wl0)=half fall=2
meas tran t_wde_off0 when v(wde)=half fall=1
meas tran t_wde_off1 when v(wde)=half fall=2
meas tran t_pch_on0 when v(pchb)=half fall=1
meas tran t_pch_on1 when v(pchb)=half fall=2
let wl_to_precharge_ps = (t_pch_on0 - t_wl_off0) * 1e12
if (t_pch_on1 - t_wl_off1) * 1e12 < wl_to_precharge_ps
  let wl_to_precharge_ps = (t_pch_on1 - t_wl_off1) * 1e12
end
let wl_to_wde_ps = (t_wde_off0 - t_wl_off0) * 1e12
if (t_wde_off1 - t_wl_off1) * 1e12 < wl_to_wde_ps
  let wl_to_wde_ps = (t_wde_off1 - t_wl_off1) * 1e12
end
print wl_to_precharge_ps
print wl_to_wde_ps

* Word line peak over the supply while the write driver holds the bitline, up
* to the falling clock. The driver's own input kicks the word line by 20 to
* 35 mV for a few tens of ps as it turns off, and that edge is left out.
meas tran t_clk_fall0 when v(clk)=half fall=1
meas tran t_clk_fall1 when v(clk)=half fall=2
meas tran wl_peak0 max v(wl0) from=$&t_wde0 to=$&t_clk_fall0
meas tran wl_peak1 max v(wl0) from=$&t_wde1 to=$&t_clk_fall1
let wl_peak = wl_peak0
if wl_peak1 > wl_peak
  let wl_peak = wl_peak1
end
let wl_overshoot_mv = (wl_peak - supply) * 1000
print wl_overshoot_mv

* cell after each write
meas tran q_after0 find v(xcol.q0) at=5.5n
meas tran q_after1 find v(xcol.q0) at=11.5n
let errors = 0
if q_after0 > half
  let errors = errors + 1
  echo "write: cell 0 kept 1"
end
if q_after1 < half
  let errors = errors + 1
  echo "write: cell 0 kept 0"
end
echo write_errors = $&errors
.endc
.end
