* kumiko-sram reset while active
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include modes/stim/cells.inc
.include modes/stim/reset_active.inc

.param trim_code = 2
.options klu method=gear reltol=1e-4
.save v(vdd) v(clk) v(rst_n) v(ready) v(xdut.vddp) v(xdut.prst_n) v(xdut.xarr.wl3) v(xdut.xarr.wl12)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
tran 0.1n 85n 0 0.1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* seed every figure with a value that fails its row
let q_errors = 32
let isolated_high_bits = 16
let t_ready_low_ns = 1e6
let ready_rise_edge = -1
let cell_errors = 256
let wl_rise_ns = 1e6
let wl_fall_ns = 1e6
let prst_fall_ns = 1e6
let wl_at_reset_mv = 0

* check word 12 (0x639C) read at edge 3 and word 3 (0x9C63) read at edge 7, one nanosecond
* before the next edge, and Q while RST_N is low
let wrong = 0
let high = 0
let bit = 0
while bit < 16
  let want_first = floor(25500 / 2^bit) - 2 * floor(25500 / 2^(bit + 1))
  let want_second = floor(40035 / 2^bit) - 2 * floor(40035 / 2^(bit + 1))
  let level_first = -1
  let level_reset = -1
  let level_second = -1
  meas tran level_first find v(q$&bit) at=44n
  meas tran level_reset find v(q$&bit) at=47.5n
  meas tran level_second find v(q$&bit) at=84n
  if level_first < -0.5 or level_reset < -0.5 or level_second < -0.5
    echo "reset_active: no sample of q$&bit"
    quit 1
  end
  if (level_first gt half) ne want_first
    let wrong = wrong + 1
    echo "reset_active: q$&bit wrong in the read of word 12"
  end
  if (level_second gt half) ne want_second
    let wrong = wrong + 1
    echo "reset_active: q$&bit wrong in the read of word 3 after the reset"
  end
  if level_reset gt half
    let high = high + 1
    echo "reset_active: q$&bit not isolated while RST_N is low"
  end
  let bit = bit + 1
end

* time READY falling with RST_N and rising again at E2
let t_reset = -1
let t_fall = -1
let t_rise = -1
meas tran t_reset when v(rst_n)=half fall=1
meas tran t_fall when v(ready)=half fall=1
meas tran t_rise when v(ready)=half rise=2
if t_reset > 0 and t_fall > 0
  let t_ready_low_ns = (t_fall - t_reset) * 1e9
end
if t_rise > 0
  let ready_rise_edge = floor((t_rise - 5n) / 10n)
end

* time the word line of the read at edge 3, and find that of the read cut by the reset
meas tran t_edge3 when v(clk)=half rise=4
meas tran t_edge4 when v(clk)=half rise=5
let t_wl_rise = -1
let t_wl_fall = -1
let t_prst = -1
meas tran t_wl_rise when v(xdut.xarr.wl12)=half rise=1 td=$&t_edge3
meas tran t_wl_fall when v(xdut.xarr.wl12)=half fall=1 td=$&t_edge3
meas tran t_prst when v(xdut.prst_n)=half fall=1 td=$&t_edge4
if t_wl_rise > 0 and t_wl_fall > 0
  let wl_rise_ns = (t_wl_rise - t_edge3) * 1e9
  let wl_fall_ns = (t_wl_fall - t_edge3) * 1e9
end
if t_prst > 0
  let prst_fall_ns = (t_prst - t_edge4) * 1e9
  meas tran wl_cut find v(xdut.xarr.wl3) at=$&t_prst
  let wl_at_reset_mv = wl_cut * 1000
end
meas tran wl_peak max v(xdut.xarr.wl3) from=$&t_edge4 to=55n
let wl_cut_peak_mv = wl_peak * 1000

* check every cell at the end
let errors = 0
let address = 0
while address < 16
  set row = $&address
  let word = 21845 * (2 - address + 2 * floor(address / 2))
  if address eq 3
    let word = 40035
  end
  if address eq 12
    let word = 25500
  end
  let bit = 0
  while bit < 16
    set column = $&bit
    let want = floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))
    let level = -1
    meas tran level find v(xdut.xarr.xcol{$column}.q{$row}) at=84.5n
    if level < -0.5
      echo "reset_active: no sample of word $&address bit $&bit"
      quit 1
    end
    if (level gt half) ne want
      let errors = errors + 1
      echo "reset_active: word $&address bit $&bit lost"
    end
    let bit = bit + 1
  end
  let address = address + 1
end

let q_errors = wrong
let isolated_high_bits = high
let cell_errors = errors
print q_errors
print isolated_high_bits
print t_ready_low_ns
print ready_rise_edge
print wl_rise_ns
print wl_at_reset_mv
print wl_fall_ns
print prst_fall_ns
print wl_cut_peak_mv
print cell_errors
.endc
.end
