* kumiko-sram model block: bitline capacitance of the column slice
.include header.spice
.include cells.spice

* one slice, word lines low, sense amplifier and write driver off
xcol wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ pchb sae wde din dinb out outb bl blb vdd vdd 0 kumiko_column
vdd vdd 0 {vdd}
vwl wl 0 0
vsae sae 0 0
vwde wde 0 0
vdin din 0 0
vdinb dinb 0 0
* every cell at 0, as in the transistor read
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd}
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

* precharge, then release the bitlines through the control's buffer
vpch pch_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
xpch pchb pch_src vdd 0 sg13g2_buf_4

* a read's charge drawn from BL: 20 uA for 0.3 ns
iread bl 0 pwl(0 0 0.6n 0 0.601n 20u 0.9n 20u 0.901n 0)

.options klu method=gear reltol=1e-4
.save v(bl) v(pchb)

.control
tran 2p 1.2n
meas tran bl_start find v(bl) at=0.58n
meas tran bl_end find v(bl) at=0.92n

* BL alone: BLB droops too as OUT falls and the latch's pMOS pulls OUTB to
* VDDP, but that droop is part of the split, not of this capacitance
let charge = 20u * 0.3n
let drop = bl_start - bl_end
let c_bl_ff = charge / drop * 1e15
let drop_mv = drop * 1000

* PCHB's rising edge kicks both bitlines above VDDP before a read starts
let precharge_mv = bl_start * 1000
print c_bl_ff drop_mv precharge_mv
.endc
.end
