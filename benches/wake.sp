* kumiko-sram wake-up bench
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include benches/stim/wake.inc

.options klu method=gear reltol=1e-4
.save v(vdd) v(clk) v(pd) v(xdut.vwlr) v(xdut.vddp)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xarr.wl0) v(xdut.xarr.wl1) v(xdut.xarr.wl2) v(xdut.xarr.wl3) v(xdut.xarr.wl4) v(xdut.xarr.wl5) v(xdut.xarr.wl6) v(xdut.xarr.wl7)
+ v(xdut.xarr.wl8) v(xdut.xarr.wl9) v(xdut.xarr.wl10) v(xdut.xarr.wl11) v(xdut.xarr.wl12) v(xdut.xarr.wl13) v(xdut.xarr.wl14) v(xdut.xarr.wl15)

.control
* The operating point holds VDDP at 0 V, so every periphery node starts at 0 V
* as after a long sleep, while the cells and the always-on side are settled.
tran 0.1n 180n 0 0.1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* seed every figure with a value that fails its row
let t_wake_ns = 1e6
let rail_error_mv = 1e6
let wl_wake_max_mv = 1e6
let t_release = -1
let t_e2 = 1
let t_e3 = 1
let t_later = 2

* edges: PD released after the falling edge that follows edge 2, E1 at edge 4,
* READY and the rail select at E2 (edge 5), first read at E3 (edge 6)
meas tran t_release when v(pd)=half fall=1
meas tran t_e2 when v(clk)=half rise=6
meas tran t_e3 when v(clk)=half rise=7
meas tran t_later when v(clk)=half rise=17

* word 9 holds 0x5A3C; each bit is valid once it last crosses after E3, or at E3
let t_valid = t_e3
let bit = 0
while bit < 16
  let want = floor(23100 / 2^bit) - 2 * floor(23100 / 2^(bit + 1))
  meas tran q_first find v(q$&bit) at=74n
  meas tran q_second find v(q$&bit) at=174n
  let got_first = q_first gt half
  let got_second = q_second gt half
  let wrong = abs(got_first - want) + abs(got_second - want)
  if wrong > 0
    echo "wake: q$&bit of word 9 reads wrong"
    quit 1
  end
  let t_q = 0
  meas tran t_q when v(q$&bit)=half cross=last
  if t_q > t_valid
    let t_valid = t_q
  end
  let bit = bit + 1
end
let t_wake_ns = (t_valid - t_release) * 1e9
print t_wake_ns

* rail at the edge that launches the first read, against the read ten cycles later
let v_first = 0
let v_settled = 10
meas tran v_first find v(xdut.vwlr) at=$&t_e3
meas tran v_settled find v(xdut.vwlr) at=$&t_later
let rail_error_mv = abs(v_first - v_settled) * 1000
print rail_error_mv

* highest word line before the rail select turns on at E2
let wl_wake_max_mv = 0
let row = 0
while row < 16
  let wl_peak = 1e3
  meas tran wl_peak max v(xdut.xarr.wl$&row) from=0 to=$&t_e2
  if wl_peak * 1000 > wl_wake_max_mv
    let wl_wake_max_mv = wl_peak * 1000
  end
  let row = row + 1
end
print wl_wake_max_mv
.endc
.end
