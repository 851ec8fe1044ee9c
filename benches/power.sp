* kumiko-sram active power bench
.include spice/kumiko_sram.spice
.include spice/kumiko_ctrl.spice
.include spice/kumiko_decoder.spice
.include spice/kumiko_sedelay.spice
.include spice/kumiko_array.spice
.include spice/kumiko_column.spice
.include build/spice/kumiko_seq.spice
.include benches/stim/harness.inc
.include benches/stim/power.inc

.options klu method=gear
.save v(vdd) v(vdd_macro) v(xdut.vddp)

.control
tran 0.1n 160n 0 0.1n

* five write and read pairs, edges 4 to 14
meas tran supply find v(vdd) at=1n
let i_macro = (v(vdd) - v(vdd_macro)) / 0.01
meas tran i_avg avg i_macro from=45n to=145n
let p_active_mw = i_avg * supply * 1000
print p_active_mw
meas tran vddp_min min v(xdut.vddp) from=35n to=155n
let vddp_min_mv = vddp_min * 1000
print vddp_min_mv
.endc
.end
