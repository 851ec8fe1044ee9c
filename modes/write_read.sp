* kumiko-sram read after write to the same word
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include modes/stim/cells.inc
.include modes/stim/write_read.inc

.param trim_code = 2
.options klu method=gear reltol=1e-4
.save v(vdd) v(clk)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
tran 0.1n 75n 0 0.1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* seed every figure with a value that fails its row
let q_errors = 32
let t_access_ns = 1e6
let cell_errors = 256

* check the reads of word 4 at edges 4 (0xC3A5) and 6 (0x3C5A), one nanosecond before the next edge
let wrong = 0
let t_worst = 0
let read = 0
while read < 2
  let edge_count = 2 * read + 5
  meas tran t_launch when v(clk)=half rise=$&edge_count
  let t_check = t_launch + 9n
  let word = 50085
  if read > 0
    let word = 15450
  end
  let bit = 0
  while bit < 16
    let want = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
    let level = -1
    meas tran level find v(q$&bit) at=$&t_check
    if level < -0.5
      echo "write_read: no sample of q$&bit"
      quit 1
    end
    if (level gt half) ne want
      let wrong = wrong + 1
      echo "write_read: q$&bit wrong in read $&read"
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
        echo "write_read: q$&bit did not move in read $&read"
      end
    end
    let bit = bit + 1
  end
  let read = read + 1
end

* check word 4 between the writes and every cell at the end
let errors = 0
let bit = 0
while bit < 16
  set column = $&bit
  let want = floor(50085 / 2^bit) - 2 * floor(50085 / 2^(bit + 1))
  let level = -1
  meas tran level find v(xdut.xarr.xcol{$column}.q4) at=54.5n
  if level < -0.5
    echo "write_read: no sample of word 4 bit $&bit"
    quit 1
  end
  if (level gt half) ne want
    let errors = errors + 1
    echo "write_read: word 4 bit $&bit not written at edge 3"
  end
  let bit = bit + 1
end
let address = 0
while address < 16
  set row = $&address
  let word = 21845 * (2 - address + 2 * floor(address / 2))
  if address eq 4
    let word = 15450
  end
  let bit = 0
  while bit < 16
    set column = $&bit
    let want = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
    let level = -1
    meas tran level find v(xdut.xarr.xcol{$column}.q{$row}) at=74.5n
    if level < -0.5
      echo "write_read: no sample of word $&address bit $&bit"
      quit 1
    end
    if (level gt half) ne want
      let errors = errors + 1
      echo "write_read: word $&address bit $&bit wrong at the end"
    end
    let bit = bit + 1
  end
  let address = address + 1
end

let q_errors = wrong
let t_access_ns = t_worst * 1e9
let cell_errors = errors
print q_errors
print t_access_ns
print cell_errors
.endc
.end
