* kumiko-sram inverse pattern bench
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include benches/stim/pattern_inverse.inc

* At the default tolerance the run stopped with a time step too small at
* ss_cold, and with a hundred iterations a time point at sf_cold, 347 ns in,
* so it runs at reltol=1e-4. rshunt: 1 TOhm from every node to ground, a
* picoampere at the supply; without it the operating point at sf_cold failed
* both gmin steppings once the kick's capacitor joined VWLR.
.options klu method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(ready)

.control
tran 0.1n 370n 0 0.1n

* inverse written over the checkerboard
let written = 1

* reads: edge 18 holds word 15's preload, edges 20 to 35 words 15 down to 0 as written
meas tran supply find v(vdd) at=1n
let half = supply / 2
let errors = 0
let checked = 0
let read = 0
while read < 17
  if read < 1
    let k = 18
    let a = 15
    let inverse = 1 - written
  else
    let k = 19 + read
    let a = 16 - read
    let inverse = written
  end
  let t = 5n + k * 10n + 9n
  let bit = 0
  while bit < 16
    let want = (a + bit) - 2 * floor((a + bit) / 2)
    if inverse > 0
      let want = 1 - want
    end
    let qv = -1
    meas tran qv find v(q$&bit) at=$&t
    if qv < -0.5
      echo "pattern_inverse: no sample of q$&bit at $&t s"
      quit 1
    end
    let got = qv gt half
    if got ne want
      let errors = errors + 1
      echo miss at address $&a bit $&bit
    end
    let checked = checked + 1
    let bit = bit + 1
  end
  let read = read + 1
end
echo bits_checked = $&checked
echo bit_errors = $&errors
.endc
.end
