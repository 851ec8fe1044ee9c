* kumiko-sram wake-up bench with its waveforms written out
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
.save v(vdd) v(clk) v(pd) v(ready) v(xdut.vwlr) v(xdut.vddp)
+ v(xdut.hdr_n3) v(xdut.hdr_n2) v(xdut.hdr_n1) v(xdut.hdr_n0)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
* The operating point holds VDDP at 0 V, so every periphery node starts at 0 V
* as after a long sleep, while the cells and the always-on side are settled.
tran 0.1n 180n 0 0.1n

* write the plotted nodes
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(clk) v(pd) v(ready) v(xdut.vwlr) v(xdut.vddp)
+ v(xdut.hdr_n3) v(xdut.hdr_n2) v(xdut.hdr_n1) v(xdut.hdr_n0)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

meas tran supply find v(vdd) at=1n
let half = supply / 2

* find the release, E1 and E3
meas tran t_release when v(pd)=half fall=1
meas tran t_e1 when v(clk)=half rise=5
meas tran t_e3 when v(clk)=half rise=7
meas tran t_later when v(clk)=half rise=17

* check word 9 and find the last bit to settle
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
    echo "wake_trace: q$&bit of word 9 reads wrong"
    quit 1
  end
  let t_q = 0
  meas tran t_q when v(q$&bit)=half cross=last
  if t_q > t_valid
    let t_valid = t_q
  end
  let bit = bit + 1
end
let t_first_edge_ns = (t_e3 - t_release) * 1e9
let t_wake_ns = (t_valid - t_release) * 1e9
print t_first_edge_ns
print t_wake_ns

* compare the rail at the first read's edge with ten cycles later
meas tran v_first find v(xdut.vwlr) at=$&t_e3
meas tran v_settled find v(xdut.vwlr) at=$&t_later
let rail_error_mv = abs(v_first - v_settled) * 1000
print rail_error_mv
.endc
.end
