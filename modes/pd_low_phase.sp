* kumiko-sram PD moving in the low phase of CLK
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include modes/stim/cells.inc
.include modes/stim/pd_low_phase.inc

.param trim_code = 2
.options klu method=gear reltol=1e-4
.save v(vdd) v(clk) v(pd) v(ready) v(xdut.vddp)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
* The operating point holds VDDP at 0 V, as after a long sleep.
tran 0.1n 90n 0 0.1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* seed every figure with a value that fails its row
let ready_rise_edge = -1
let ready_fall_edge = -1
let t_wake_ns = 1e6
let q_errors = 32
let isolated_high_bits = 16
let cell_errors = 256

* find the edges after which READY rises and falls
let t_release = -1
let t_rise = -1
let t_fall = -1
meas tran t_release when v(pd)=half fall=1
meas tran t_rise when v(ready)=half rise=1
meas tran t_fall when v(ready)=half fall=1
if t_rise > 0
  let ready_rise_edge = floor((t_rise - 5n) / 10n)
end
if t_fall > 0
  let ready_fall_edge = floor((t_fall - 5n) / 10n)
end

* check word 2 read at E3 (0x7E81) and read with PD after the write at edge 6 (0x817E),
* one nanosecond before the next edge, and Q asleep after edge 8
meas tran t_first when v(clk)=half rise=5
let t_valid = t_first
let wrong = 0
let high = 0
let bit = 0
while bit < 16
  let want_first = floor(32385 / 2^bit) - 2 * floor(32385 / 2^(bit + 1))
  let want_second = floor(33150 / 2^bit) - 2 * floor(33150 / 2^(bit + 1))
  let level_first = -1
  let level_second = -1
  let level_asleep = -1
  meas tran level_first find v(q$&bit) at=54n
  meas tran level_second find v(q$&bit) at=84n
  meas tran level_asleep find v(q$&bit) at=89n
  if level_first < -0.5 or level_second < -0.5 or level_asleep < -0.5
    echo "pd_low_phase: no sample of q$&bit"
    quit 1
  end
  if (level_first gt half) ne want_first
    let wrong = wrong + 1
    echo "pd_low_phase: q$&bit wrong in the first read after the wake-up"
  end
  if (level_second gt half) ne want_second
    let wrong = wrong + 1
    echo "pd_low_phase: q$&bit wrong in the read sampled with PD"
  end
  if level_asleep gt half
    let high = high + 1
    echo "pd_low_phase: q$&bit not isolated after edge 8"
  end

  * take a bit as valid once it crosses after E3, or at E3 if it was already right
  let t_q = -1
  meas tran t_q when v(q$&bit)=half cross=1 td=$&t_first
  if t_q > t_valid and t_q < 54n
    let t_valid = t_q
  end
  let bit = bit + 1
end
if t_release > 0 and wrong eq 0
  let t_wake_ns = (t_valid - t_release) * 1e9
end

* check every cell asleep
let errors = 0
let address = 0
while address < 16
  set row = $&address
  let word = 21845 * (2 - address + 2 * floor(address / 2))
  if address eq 2
    let word = 33150
  end
  let bit = 0
  while bit < 16
    set column = $&bit
    let want = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
    let level = -1
    meas tran level find v(xdut.xarr.xcol{$column}.q{$row}) at=89.5n
    if level < -0.5
      echo "pd_low_phase: no sample of word $&address bit $&bit"
      quit 1
    end
    if (level gt half) ne want
      let errors = errors + 1
      echo "pd_low_phase: word $&address bit $&bit lost"
    end
    let bit = bit + 1
  end
  let address = address + 1
end

let q_errors = wrong
let isolated_high_bits = high
let cell_errors = errors
print ready_rise_edge
print ready_fall_edge
print t_wake_ns
print q_errors
print isolated_high_bits
print cell_errors
.endc
.end
