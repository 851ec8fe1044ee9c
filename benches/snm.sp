Read SNM of the bitcell with the underdriven word line

* cell under test, both bitlines held at the supply
xcell bl blb wl q qb vdd 0 kumiko_bitcell
vdd vdd 0 {vdd}
rbl bl vdd 10
rblb blb vdd 10

* word line from the rail at trim code 2 through one driver
xrail vdd 0 rail_en wls_en trim1 trim0 write vwld vwlr kumiko_wlrail
xdriver wlb wl vwld vdd 0 kumiko_wldrv
vhigh high 0 {vdd}
vlow low 0 0
rrail_en rail_en high 1k
rwls_en wls_en high 1k
rtrim1 trim1 high 1k
rtrim0 trim0 low 1k
rwrite write low 1k
rwlb wlb low 1k

* One source sweeps one storage node at a time. Each run closes one of the two
* resistors and opens the other, so both halves of the butterfly come from the
* same instance and the same mismatch draw.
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
if v(wl) > supply - 0.02 or v(wl) < supply / 2
  echo "snm: the word line is not on the read rail"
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
