* kumiko-sram read at a trim code
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include modes/stim/cells.inc
.include modes/stim/trim_read.inc

* signoff sim --at trim_code=N sets the code
.param trim_code = 2
.options klu method=gear reltol=1e-4
.save v(vdd) v(clk) v(xdut.sae) v(xdut.xarr.wl5) v(xdut.xarr.wl10)
+ v(xdut.xarr.xcol0.qb5) v(xdut.xarr.xcol0.q10)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xarr.bl0) v(xdut.xarr.bl1) v(xdut.xarr.bl2) v(xdut.xarr.bl3) v(xdut.xarr.bl4) v(xdut.xarr.bl5) v(xdut.xarr.bl6) v(xdut.xarr.bl7)
+ v(xdut.xarr.bl8) v(xdut.xarr.bl9) v(xdut.xarr.bl10) v(xdut.xarr.bl11) v(xdut.xarr.bl12) v(xdut.xarr.bl13) v(xdut.xarr.bl14) v(xdut.xarr.bl15)
+ v(xdut.xarr.blb0) v(xdut.xarr.blb1) v(xdut.xarr.blb2) v(xdut.xarr.blb3) v(xdut.xarr.blb4) v(xdut.xarr.blb5) v(xdut.xarr.blb6) v(xdut.xarr.blb7)
+ v(xdut.xarr.blb8) v(xdut.xarr.blb9) v(xdut.xarr.blb10) v(xdut.xarr.blb11) v(xdut.xarr.blb12) v(xdut.xarr.blb13) v(xdut.xarr.blb14) v(xdut.xarr.blb15)

.control
tran 0.1n 55n 0 0.1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* seed every figure with a value that fails its row
let q_errors = 32
let t_access_ns = 1e6
let dv_se_mv = 0
let wl_underdrive_mv = 0
let read_bump_mv = 1e6
let cell_errors = 256

* check words 5 (0x5555) and 10 (0xAAAA) read at edges 3 and 4, one nanosecond before the next edge
let wrong = 0
let t_worst = 0
let dv_least = 1e6
let underdrive_least = 1e6
let bump_most = 0
let read = 0
while read < 2
  let edge_count = read + 4
  meas tran t_launch when v(clk)=half rise=$&edge_count
  let t_check = t_launch + 9n
  let word = 21845
  if read > 0
    let word = 43690
  end
  let bit = 0
  while bit < 16
    let want = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
    let level = -1
    meas tran level find v(q$&bit) at=$&t_check
    if level < -0.5
      echo "trim_read: no sample of q$&bit"
      quit 1
    end
    if (level gt half) ne want
      let wrong = wrong + 1
      echo "trim_read: q$&bit wrong in read $&read"
    end

    * Q before the first read is whatever the output latch powered up to, so a bit
    * that is already right there does not cross and takes no part in the access
    * time. In the second read every bit must cross within the cycle.
    let t_q = -1
    meas tran t_q when v(q$&bit)=half cross=1 td=$&t_launch
    if t_q > t_launch and t_q < t_check
      if t_q - t_launch > t_worst
        let t_worst = t_q - t_launch
      end
    else
      if read > 0
        let t_worst = 1
        echo "trim_read: q$&bit did not move in read $&read"
      end
    end
    let bit = bit + 1
  end

  * find the least bitline split at sense enable
  let t_sae = -1
  meas tran t_sae when v(xdut.sae)=half rise=1 td=$&t_launch
  if t_sae < t_launch or t_sae > t_check
    echo "trim_read: no sense enable in read $&read"
    quit 1
  end
  let column = 0
  while column < 16
    meas tran v_bl find v(xdut.xarr.bl$&column) at=$&t_sae
    meas tran v_blb find v(xdut.xarr.blb$&column) at=$&t_sae
    if abs(v_bl - v_blb) * 1000 < dv_least
      let dv_least = abs(v_bl - v_blb) * 1000
    end
    let column = column + 1
  end

  * take the word line's peak and the low storage node of column 0 during the read
  if read eq 0
    meas tran wl_peak max v(xdut.xarr.wl5) from=$&t_launch to=$&t_check
    meas tran bump max v(xdut.xarr.xcol0.qb5) from=$&t_launch to=$&t_check
  else
    meas tran wl_peak max v(xdut.xarr.wl10) from=$&t_launch to=$&t_check
    meas tran bump max v(xdut.xarr.xcol0.q10) from=$&t_launch to=$&t_check
  end
  if (supply - wl_peak) * 1000 < underdrive_least
    let underdrive_least = (supply - wl_peak) * 1000
  end
  if bump * 1000 > bump_most
    let bump_most = bump * 1000
  end
  let read = read + 1
end

* check every cell
let errors = 0
let address = 0
while address < 16
  set row = $&address
  let word = 21845 * (2 - address + 2 * floor(address / 2))
  let bit = 0
  while bit < 16
    set column = $&bit
    let want = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
    let level = -1
    meas tran level find v(xdut.xarr.xcol{$column}.q{$row}) at=54.5n
    if level < -0.5
      echo "trim_read: no sample of word $&address bit $&bit"
      quit 1
    end
    if (level gt half) ne want
      let errors = errors + 1
      echo "trim_read: word $&address bit $&bit changed"
    end
    let bit = bit + 1
  end
  let address = address + 1
end

let q_errors = wrong
let t_access_ns = t_worst * 1e9
let dv_se_mv = dv_least
let wl_underdrive_mv = underdrive_least
let read_bump_mv = bump_most
let cell_errors = errors
print q_errors
print t_access_ns
print dv_se_mv
print wl_underdrive_mv
print read_bump_mv
print cell_errors
.endc
.end
