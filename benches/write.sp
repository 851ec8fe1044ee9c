* kumiko-sram single-cell write bench
.include spice/kumiko_column.spice

* column with the array's estimated bitline wire, cell 0 under test
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl0 pchb 0 wde din dinb out outb bl blb vdd vdd 0 kumiko_column
cbl bl 0 6f
cblb blb 0 6f
vdd vdd 0 {vdd}

* word line from one driver on the full supply, as in a write
xdriver wlb wl0 vdd vdd 0 kumiko_wldrv
cwl wl0 0 12f

* controls through kit buffers from 200 ohm sources with 100 ps edges
vwlb wlb_gen 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 10n 0 10.1n {vdd})
vpchb pchb_gen 0 pwl(0 0 1.9n 0 2n {vdd} 4.2n {vdd} 4.3n 0 7.9n 0 8n {vdd} 10.2n {vdd} 10.3n 0)
vwde wde_gen 0 pwl(0 0 2.2n 0 2.3n {vdd} 4n {vdd} 4.1n 0 8.2n 0 8.3n {vdd} 10n {vdd} 10.1n 0)
vdin din_gen 0 pwl(0 0 6n 0 6.1n {vdd})
rwlb wlb_gen wlb_src 200
rpchb pchb_gen pchb_src 200
rwde wde_gen wde_src 200
rdin din_gen din_src 200
xbwlb wlb wlb_src vdd 0 sg13g2_buf_2
xbpchb pchb pchb_src vdd 0 sg13g2_buf_4
xbwde wde wde_src vdd 0 sg13g2_buf_4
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

.options klu method=gear
.control
tran 10p 12n

meas tran supply find v(vdd) at=1n
let half = supply / 2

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

* cell after each write
meas tran q_after0 find v(xcol.q0) at=7n
meas tran q_after1 find v(xcol.q0) at=12n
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
