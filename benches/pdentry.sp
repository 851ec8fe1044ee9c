* kumiko-sram power-down entry bench
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include benches/stim/pdentry.inc

.options klu method=gear
.save v(vdd) v(xdut.vddp) v(ready)
+ v(xdut.xarr.xcol0.q9) v(xdut.xarr.xcol1.q9) v(xdut.xarr.xcol2.q9) v(xdut.xarr.xcol3.q9)
+ v(xdut.xarr.xcol4.q9) v(xdut.xarr.xcol5.q9) v(xdut.xarr.xcol6.q9) v(xdut.xarr.xcol7.q9)
+ v(xdut.xarr.xcol8.q9) v(xdut.xarr.xcol9.q9) v(xdut.xarr.xcol10.q9) v(xdut.xarr.xcol11.q9)
+ v(xdut.xarr.xcol12.q9) v(xdut.xarr.xcol13.q9) v(xdut.xarr.xcol14.q9) v(xdut.xarr.xcol15.q9)

.control
tran 0.1n 100n 0 0.1n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* the write of 0x5A3C into word 9 was sampled with PD, so it must be in the cells once asleep
meas tran vddp_end find v(xdut.vddp) at=100n
let vddp_asleep_mv = vddp_end * 1000
print vddp_asleep_mv
let errors = 0
let bit = 0
while bit < 16
  let want = floor(23100 / 2^bit) - 2 * floor(23100 / 2^(bit + 1))
  set column = $&bit
  meas tran cell find v(xdut.xarr.xcol{$column}.q9) at=100n
  let got = cell gt half
  if got ne want
    let errors = errors + 1
    echo "pdentry: bit $&bit of word 9 lost"
  end
  let bit = bit + 1
end
echo bit_errors = $&errors
.endc
.end
