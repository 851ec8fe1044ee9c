Write margin of the bitcell with the word line on the full supply

* cell under test
xcell bl blb wl q qb vdd 0 kumiko_bitcell
vdd vdd 0 {vdd}

* word line from one driver on the full supply, as in a write
xdriver wlb wl vdd vdd 0 kumiko_wldrv
vlow low 0 0
rwlb wlb low 1k

* BLB held high, BL on the Q side ramped down slowly enough to be a DC sweep
vblb blb_source 0 {vdd}
rblb blb blb_source 10
vbl bl_source 0 pwl(0 {vdd} 1n {vdd} 101n 0)
rbl bl bl_source 10

* Start from Q high. The ramp is a transient from this .ic rather than a DC
* sweep from a nodeset, so its first point can't settle in the other state.
.ic v(q)={vdd} v(qb)=0

.control
tran 0.1n 101n

meas tran supply find v(vdd) at=0.5n
meas tran q_start find v(q) at=0.9n
meas tran qb_start find v(qb) at=0.9n
* QB sits well above 0 V here, lifted through the access device from BLB
if q_start < 0.9 * supply or qb_start > 0.4 * supply
  echo "wm: the cell did not start with Q high"
  quit 1
end

meas tran q_end find v(q) at=101n
meas tran qb_end find v(qb) at=101n
if q_end > qb_end
  echo "wm: the cell did not flip with BL at 0 V"
  quit 1
end

meas tran wm_v find v(bl) when v(q)=v(qb)
let wm_mv = wm_v * 1000
print wm_mv
.endc

.end
