* kumiko-sram power-down leakage bench
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include benches/stim/leak.inc

.options klu method=gear reltol=1e-4
.save v(vdd) v(vdd_macro) v(xdut.vddp)

.control
* The operating point holds the cells at their .ic, so the run starts from the
* settled sleep state with VDDP at its own leakage level.
tran 0.1n 100n 0 0.1n

let i_macro = (v(vdd) - v(vdd_macro)) / 0.01
meas tran i_avg avg i_macro from=50n to=100n
let i_pd_ua = i_avg * 1e6
print i_pd_ua
meas tran vddp_end find v(xdut.vddp) at=100n
let vddp_sleep_mv = vddp_end * 1000
print vddp_sleep_mv
.endc
.end
