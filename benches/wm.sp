Write margin of the bitcell with the word line on the full supply

* cell under test
xcell bl blb wl q qb vdd 0 kumiko_bitcell
vdd vdd 0 {vdd}

* word line from one driver on the full supply, as in a write
xdriver wlb wl vdd vdd 0 kumiko_wldrv
vlow low 0 0
rwlb wlb low 1k

* BLB held high, BL on the Q side swept down
vblb blb_source 0 {vdd}
rblb blb blb_source 10
vbl bl_source 0 {vdd}
rbl bl bl_source 10

* Start from Q high. The sweep below checks that it did, because a wrong or
* failed first point would leave the cell in either state.
.nodeset v(q)={vdd} v(qb)=0

.control
let supply = @vdd[dc]
let step = -supply / 1200

dc vbl $&supply 0 $&step
let q_start = v(q)[0]
let qb_start = v(qb)[0]
if q_start < 0.9 * supply or qb_start > 0.1 * supply
  echo "wm: the cell did not start with Q high"
  quit 1
end

let q_end = v(q)[length(v(q)) - 1]
let qb_end = v(qb)[length(v(qb)) - 1]
if q_end > qb_end
  echo "wm: the cell did not flip with BL at 0 V"
  quit 1
end

meas dc wm_v find v(bl) when v(q)=v(qb)
let wm_mv = wm_v * 1000
print wm_mv
.endc

.end
