* kumiko-sram read access bench
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include benches/stim/access.inc

* rshunt: 1 TOhm from every node to ground, a picoampere at the supply. Without
* it the operating point at sf_cold failed in every gmin and source step once
* the kick's capacitor joined the decoupling on VWLR.
.options klu method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(clk) v(xdut.sae) v(xdut.vwlr) v(xdut.xarr.wl5) v(xdut.xarr.wl10)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xarr.bl0) v(xdut.xarr.bl1) v(xdut.xarr.bl2) v(xdut.xarr.bl3) v(xdut.xarr.bl4) v(xdut.xarr.bl5) v(xdut.xarr.bl6) v(xdut.xarr.bl7)
+ v(xdut.xarr.bl8) v(xdut.xarr.bl9) v(xdut.xarr.bl10) v(xdut.xarr.bl11) v(xdut.xarr.bl12) v(xdut.xarr.bl13) v(xdut.xarr.bl14) v(xdut.xarr.bl15)
+ v(xdut.xarr.blb0) v(xdut.xarr.blb1) v(xdut.xarr.blb2) v(xdut.xarr.blb3) v(xdut.xarr.blb4) v(xdut.xarr.blb5) v(xdut.xarr.blb6) v(xdut.xarr.blb7)
+ v(xdut.xarr.blb8) v(xdut.xarr.blb9) v(xdut.xarr.blb10) v(xdut.xarr.blb11) v(xdut.xarr.blb12) v(xdut.xarr.blb13) v(xdut.xarr.blb14) v(xdut.xarr.blb15)

.control
tran 0.1n 146n 0 0.1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* seed every figure with a value that fails its row
let t_access_ns = 1e6
let dv_se_mv = 0
let vbl_low_mv = 0
let rail_droop_mv = 1e6
let rail_dip_mv = 1e6
let wl_over_rail_mv = 1e6
let wl_cut_peak_mv = 1e6
let t_worst = 0
let dv_least = 1e6
let low_least = 1e6
let droop_most = 0
let dip_most = 0
let over_most = -1e6
let cut_most = -1e6

* rail before the reads, at the idle edge 5
meas tran t_idle when v(clk)=half rise=6
meas tran v_idle find v(xdut.vwlr) at=$&t_idle

* Eight reads from edge 6: word 5 (0x5555) at even reads, word 10 (0xAAAA) at
* odd ones, so every Q bit changes at every read.
let read = 0
while read < 8
  let edge_count = read + 7
  let t_edge = 0
  meas tran t_edge when v(clk)=half rise=$&edge_count
  if t_edge = 0
    echo "access: no clock edge for read $&read"
    quit 1
  end
  let t_check = t_edge + 9e-9
  let word_bit0 = 1 - (read - 2 * floor(read / 2))

  * last Q bit across half the supply, and every bit right by the next edge
  let t_last = 0
  let bit = 0
  while bit < 16
    let want = word_bit0
    if bit - 2 * floor(bit / 2) > 0
      let want = 1 - word_bit0
    end
    meas tran q_end find v(q$&bit) at=$&t_check
    let got = q_end gt half
    if got ne want
      echo "access: q$&bit reads wrong in read $&read"
      quit 1
    end
    let t_q = t_edge + 1
    meas tran t_q when v(q$&bit)=half cross=1 td=$&t_edge
    if t_q > t_last
      let t_last = t_q
    end
    let bit = bit + 1
  end
  if t_last - t_edge > t_worst
    let t_worst = t_last - t_edge
  end

  * rail at the launching edge, against the idle edge
  meas tran v_launch find v(xdut.vwlr) at=$&t_edge
  if (v_idle - v_launch) * 1000 > droop_most
    let droop_most = (v_idle - v_launch) * 1000
  end

  * rail's dip as this read's word line rises, up to the falling clock
  let t_fall = t_edge + 5e-9
  let v_dip = -10
  meas tran v_dip min v(xdut.vwlr) from=$&t_edge to=$&t_fall
  if (v_launch - v_dip) * 1000 > dip_most
    let dip_most = (v_launch - v_dip) * 1000
  end

  * bitline split and the low bitline at sense enable, every column
  let t_sae = 0
  meas tran t_sae when v(xdut.sae)=half rise=1 td=$&t_edge
  if t_sae < t_edge
    echo "access: SAE did not rise in read $&read"
    quit 1
  end
  let column = 0
  while column < 16
    let v_bl = 0
    let v_blb = 0
    meas tran v_bl find v(xdut.xarr.bl$&column) at=$&t_sae
    meas tran v_blb find v(xdut.xarr.blb$&column) at=$&t_sae
    let split = abs(v_bl - v_blb) * 1000
    let low = 1000 * v_bl
    if v_blb < v_bl
      let low = 1000 * v_blb
    end
    if split < dv_least
      let dv_least = split
    end
    if low < low_least
      let low_least = low
    end
    let column = column + 1
  end

  * The read's word line against the rail at the launching edge, up to SAE,
  * while the cell drives the bitline: the read SNM is judged at the rail's
  * level, so the word line must not rise above it. The peak up to the falling
  * edge is printed as well; it holds the driver's Miller step at the cut.
  let wl_level = 10
  let wl_peak = 10
  if read - 2 * floor(read / 2) = 0
    meas tran wl_level max v(xdut.xarr.wl5) from=$&t_edge to=$&t_sae
    meas tran wl_peak max v(xdut.xarr.wl5) from=$&t_edge to=$&t_fall
  else
    meas tran wl_level max v(xdut.xarr.wl10) from=$&t_edge to=$&t_sae
    meas tran wl_peak max v(xdut.xarr.wl10) from=$&t_edge to=$&t_fall
  end
  if (wl_level - v_launch) * 1000 > over_most
    let over_most = (wl_level - v_launch) * 1000
  end
  if (wl_peak - v_launch) * 1000 > cut_most
    let cut_most = (wl_peak - v_launch) * 1000
  end
  let read = read + 1
end

let t_access_ns = t_worst * 1e9
let dv_se_mv = dv_least
let vbl_low_mv = low_least
let rail_droop_mv = droop_most
let rail_dip_mv = dip_most
let wl_over_rail_mv = over_most
let wl_cut_peak_mv = cut_most
print t_access_ns
print dv_se_mv
print vbl_low_mv
print rail_droop_mv
print rail_dip_mv
print wl_over_rail_mv
print wl_cut_peak_mv
.endc
.end
