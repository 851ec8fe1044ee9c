* kumiko-sram model block: cell current against bitline and word line
.include header.spice
.include cells.spice

* One cell holding 0 on BL, BLB at the supply. BL is swept 10% above the
* supply, because PCHB's edge leaves it there when a read starts.
xcell bl blb wl q qb vdd 0 kumiko_bitcell
vdd vdd 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}
vwl wl 0 0
.nodeset v(q)=0 v(qb)=0.7

.control
let supply = @vdd[dc]
let top_bl = 1.1 * supply
let step_bl = top_bl / 48
let step_wl = supply / 48
let shift = 0.01

* Cell current for the nominal cell (the access device moved by nothing),
* then with each device of the read path moved
let moved = 0
let index = 0
foreach device n.xcell.xmaxl.nsg13_lv_nmos n.xcell.xmaxl.nsg13_lv_nmos n.xcell.xmpdl.nsg13_lv_nmos
  alter $device delvto = $&moved
  dc vbl 0 $&top_bl $&step_bl vwl 0 $&supply $&step_wl
  let current = -i(vbl)
  wrdata current_{$&index}.txt v(wl) current
  echo "current $&index $device $&moved"
  alter $device delvto = 0
  let moved = shift
  let index = index + 1
end
print shift
.endc
.end
