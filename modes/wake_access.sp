* kumiko-sram writes presented while waking
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include modes/stim/cells.inc
.include modes/stim/wake_access.inc

.param trim_code = 2
.options klu method=gear
.save v(vdd) v(clk) v(pd) v(ready) v(xdut.vddp)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
* The operating point holds VDDP at 0 V, as after a long sleep.
tran 0.1n 55n 0 0.1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* seed every figure with a value that fails its row
let q_errors = 16
let ready_rise_edge = -1
let t_ready_ns = 1e6
let cell_errors = 256

* find the edge after which READY rises
let t_rise = -1
meas tran t_rise when v(ready)=half rise=1
if t_rise > 0
  let ready_rise_edge = floor((t_rise - 5n) / 10n)
  let rise_count = ready_rise_edge + 1
  meas tran t_clock when v(clk)=half rise=$&rise_count
  let t_ready_ns = (t_rise - t_clock) * 1e9
end

* check word 7 (0x1E87) read at E3, one nanosecond before the next edge
let wrong = 0
let bit = 0
while bit < 16
  let want = floor(7815 / 2^bit) - 2 * floor(7815 / 2^(bit + 1))
  let level = -1
  meas tran level find v(q$&bit) at=44n
  if level < -0.5
    echo "wake_access: no sample of q$&bit"
    quit 1
  end
  if (level gt half) ne want
    let wrong = wrong + 1
    echo "wake_access: q$&bit wrong in the first read of word 7"
  end
  let bit = bit + 1
end

* check every cell after the writes presented before READY
let errors = 0
let address = 0
while address < 16
  set row = $&address
  let word = 21845 * (2 - address + 2 * floor(address / 2))
  if address eq 7
    let word = 7815
  end
  let bit = 0
  while bit < 16
    set column = $&bit
    let want = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
    let level = -1
    meas tran level find v(xdut.xarr.xcol{$column}.q{$row}) at=54.5n
    if level < -0.5
      echo "wake_access: no sample of word $&address bit $&bit"
      quit 1
    end
    if (level gt half) ne want
      let errors = errors + 1
      echo "wake_access: word $&address bit $&bit changed"
    end
    let bit = bit + 1
  end
  let address = address + 1
end

let q_errors = wrong
let cell_errors = errors
print q_errors
print ready_rise_edge
print t_ready_ns
print cell_errors
.endc
.end
