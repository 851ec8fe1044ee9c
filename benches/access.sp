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

.options klu method=gear
.save v(vdd) v(clk) v(xdut.sae)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xarr.bl0) v(xdut.xarr.bl1) v(xdut.xarr.bl2) v(xdut.xarr.bl3) v(xdut.xarr.bl4) v(xdut.xarr.bl5) v(xdut.xarr.bl6) v(xdut.xarr.bl7)
+ v(xdut.xarr.bl8) v(xdut.xarr.bl9) v(xdut.xarr.bl10) v(xdut.xarr.bl11) v(xdut.xarr.bl12) v(xdut.xarr.bl13) v(xdut.xarr.bl14) v(xdut.xarr.bl15)
+ v(xdut.xarr.blb0) v(xdut.xarr.blb1) v(xdut.xarr.blb2) v(xdut.xarr.blb3) v(xdut.xarr.blb4) v(xdut.xarr.blb5) v(xdut.xarr.blb6) v(xdut.xarr.blb7)
+ v(xdut.xarr.blb8) v(xdut.xarr.blb9) v(xdut.xarr.blb10) v(xdut.xarr.blb11) v(xdut.xarr.blb12) v(xdut.xarr.blb13) v(xdut.xarr.blb14) v(xdut.xarr.blb15)

.control
tran 0.1n 80n 0 0.1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* check both reads: word 5 holds 0x5555 at edge 5, word 10 holds 0xAAAA at edge 6
let bit = 0
while bit < 16
  let want5 = 1 - (bit - 2 * floor(bit / 2))
  let want10 = 1 - want5
  meas tran read_first find v(q$&bit) at=64n
  meas tran read_second find v(q$&bit) at=74n
  let got5 = read_first gt half
  let got10 = read_second gt half
  let wrong = abs(got5 - want5) + abs(got10 - want10)
  if wrong > 0
    echo "access: q$&bit reads wrong"
    quit 1
  end
  let bit = bit + 1
end

* clock edge 6 to the last Q bit across half the supply
meas tran t_edge when v(clk)=half rise=7
let t_last = 0
let bit = 0
while bit < 16
  meas tran t_q when v(q$&bit)=half cross=1 td=$&t_edge
  if t_q > t_last
    let t_last = t_q
  end
  let bit = bit + 1
end
let t_access_ns = (t_last - t_edge) * 1e9
print t_access_ns

* bitline split and the low bitline at sense enable, worst column
meas tran t_sae when v(xdut.sae)=half rise=1 td=$&t_edge
let dv_se_mv = 1e6
let vbl_low_mv = 1e6
let column = 0
while column < 16
  meas tran v_bl find v(xdut.xarr.bl$&column) at=$&t_sae
  meas tran v_blb find v(xdut.xarr.blb$&column) at=$&t_sae
  let split = abs(v_bl - v_blb) * 1000
  let low = 1000 * v_bl
  if v_blb < v_bl
    let low = 1000 * v_blb
  end
  if split < dv_se_mv
    let dv_se_mv = split
  end
  if low < vbl_low_mv
    let vbl_low_mv = low
  end
  let column = column + 1
end
print dv_se_mv
print vbl_low_mv
.endc
.end
