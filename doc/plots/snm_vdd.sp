Read SNM of the bitcell with the word line on VDD

* cell under test, both bitlines held at the supply
xcell bl blb wl q qb vdd 0 kumiko_bitcell
vdd vdd 0 {vdd}
rbl bl vdd 10
rblb blb vdd 10

* word line from VDD through one driver
xdriver wlb wl vdd vdd 0 kumiko_wldrv
vlow low 0 0
rwlb wlb low 1k

* sweep one storage node at a time, as benches/snm.sp does
vsweep force 0 0
rforce_q q force 1m
rforce_qb qb force 1e12

.control
set wr_singlescale
let supply = @vdd[dc]
let step = supply / 600

op
let vwl_mv = v(wl) * 1000
print vwl_mv
if v(wl) < supply - 0.02
  echo "snm_vdd: the word line is not on VDD"
  quit 1
end

* right half: Q forced, QB read
dc vsweep 0 $&supply $&step
wrdata snm_q.txt v(qb) v(vdd)

* left half: QB forced, Q read
alter rforce_q = 1e12
alter rforce_qb = 1m
dc vsweep 0 $&supply $&step
wrdata snm_qb.txt v(q) v(vdd)
.endc

.end
