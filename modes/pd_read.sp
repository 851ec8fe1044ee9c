* kumiko-sram read sampled with PD
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include modes/stim/cells.inc
.include modes/stim/pd_read.inc

.param trim_code = 2
.options klu method=gear
.save v(vdd) v(clk) v(pd) v(ready) v(xdut.vddp)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q0_ff) v(q1_ff) v(q2_ff) v(q3_ff) v(q4_ff) v(q5_ff) v(q6_ff) v(q7_ff)
+ v(q8_ff) v(q9_ff) v(q10_ff) v(q11_ff) v(q12_ff) v(q13_ff) v(q14_ff) v(q15_ff)

.control
tran 0.1n 62n 0 0.1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* seed every figure with a value that fails its row
let q_errors = 32
let captured_errors = 16
let isolated_high_bits = 16
let cell_errors = 256
let ready_fall_edge = -1
let t_ready_ns = 1e6

* check word 9 (0xC3A5) read at edge 3 and word 6 (0x3C5A) read with PD at edge 4, one
* nanosecond before the next edge, then the load flip-flops after edge 5 and Q asleep
let wrong = 0
let captured = 0
let high = 0
let bit = 0
while bit < 16
  set column = $&bit
  let want_first = floor(50085 / 2^bit) - 2 * floor(50085 / 2^(bit + 1))
  let want_second = floor(15450 / 2^bit) - 2 * floor(15450 / 2^(bit + 1))
  let level_first = -1
  let level_second = -1
  let level_captured = -1
  let level_asleep = -1
  meas tran level_first find v(q$&bit) at=44n
  meas tran level_second find v(q$&bit) at=54n
  meas tran level_captured find v(q{$column}_ff) at=58n
  meas tran level_asleep find v(q$&bit) at=60n
  if level_first < -0.5 or level_second < -0.5 or level_captured < -0.5 or level_asleep < -0.5
    echo "pd_read: no sample of q$&bit"
    quit 1
  end
  if (level_first gt half) ne want_first
    let wrong = wrong + 1
    echo "pd_read: q$&bit wrong in the read of word 9"
  end
  if (level_second gt half) ne want_second
    let wrong = wrong + 1
    echo "pd_read: q$&bit wrong in the read of word 6 sampled with PD"
  end
  if (level_captured gt half) ne want_second
    let captured = captured + 1
    echo "pd_read: the load flip-flop of q$&bit took the wrong value at edge 5"
  end
  if level_asleep gt half
    let high = high + 1
    echo "pd_read: q$&bit not isolated after edge 5"
  end
  let bit = bit + 1
end

* find the edge after which READY falls
let t_fall = -1
meas tran t_fall when v(ready)=half fall=1
if t_fall > 0
  let ready_fall_edge = floor((t_fall - 5n) / 10n)
  let rise_count = ready_fall_edge + 1
  meas tran t_clock when v(clk)=half rise=$&rise_count
  let t_ready_ns = (t_fall - t_clock) * 1e9
end

* check every cell asleep, word 6 untouched by the write presented in DRAIN
let errors = 0
let address = 0
while address < 16
  set row = $&address
  let word = 21845 * (2 - address + 2 * floor(address / 2))
  if address eq 6
    let word = 15450
  end
  if address eq 9
    let word = 50085
  end
  let bit = 0
  while bit < 16
    set column = $&bit
    let want = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
    let level = -1
    meas tran level find v(xdut.xarr.xcol{$column}.q{$row}) at=61.5n
    if level < -0.5
      echo "pd_read: no sample of word $&address bit $&bit"
      quit 1
    end
    if (level gt half) ne want
      let errors = errors + 1
      echo "pd_read: word $&address bit $&bit lost"
    end
    let bit = bit + 1
  end
  let address = address + 1
end

let q_errors = wrong
let captured_errors = captured
let isolated_high_bits = high
let cell_errors = errors
print q_errors
print captured_errors
print isolated_high_bits
print ready_fall_edge
print t_ready_ns
print cell_errors
.endc
.end
