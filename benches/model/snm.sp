* kumiko-sram model block: read SNM and its threshold sensitivities
.include header.spice
.include cells.spice

* cell with both bitlines at the supply, word line from the rail at code 2
xcell bl blb wl q qb vdd 0 kumiko_bitcell
vdd vdd 0 {vdd}
rbl bl vdd 10
rblb blb vdd 10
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

* one source forces one storage node at a time
vsweep force 0 0
rforce_q q force 1m
rforce_qb qb force 1e12

.control
set wr_singlescale
let supply = @vdd[dc]
let step = supply / 400
let shift = 0.01
let moved = 0
let index = 0

op
if v(wl) > supply - 0.02 or v(wl) < supply / 2
  echo "model snm: the word line is not on the read rail"
  quit 1
end

* Both halves of the butterfly, first for the nominal cell (the left access
* device moved by nothing), then with each device moved. The files are
* numbered in the order of the list.
foreach device n.xcell.xmaxl.nsg13_lv_nmos n.xcell.xmaxl.nsg13_lv_nmos n.xcell.xmpdl.nsg13_lv_nmos n.xcell.xmpul.nsg13_lv_pmos n.xcell.xmaxr.nsg13_lv_nmos n.xcell.xmpdr.nsg13_lv_nmos n.xcell.xmpur.nsg13_lv_pmos
  alter $device delvto = $&moved
  alter rforce_q = 1m
  alter rforce_qb = 1e12
  dc vsweep 0 $&supply $&step
  wrdata snm_{$&index}_q.txt v(qb) v(vdd)
  alter rforce_q = 1e12
  alter rforce_qb = 1m
  dc vsweep 0 $&supply $&step
  wrdata snm_{$&index}_qb.txt v(q) v(vdd)
  echo "butterfly $&index $device $&moved"
  alter $device delvto = 0
  let moved = shift
  let index = index + 1
end
print shift
.endc
.end
