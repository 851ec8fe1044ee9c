* kumiko-sram column read bench
.include spice/kumiko_column.spice
.include build/xschem/kumiko_wlrail.spice
.include build/xschem/kumiko_wldrv.spice
.include spice/kumiko_sedelay.spice
.include benches/stim/column.inc
.include benches/column_read.inc

.options klu method=gear reltol=1e-4
.save v(vdd) v(clk) v(sae) v(wl0) v(bl0) v(blb0) v(wlen) v(del) v(vwlr) v(out0) v(outb0)

.control
tran 5p 4n

meas tran supply find v(vdd) at=0.5n
let half = supply / 2

* split and low bitline at the rise of SAE, seeded to fail
let dv_se_mv = 0
let vbl_low_mv = 0
meas tran t_wl when v(wl0)=half rise=1
meas tran t_sae when v(sae)=half rise=1
meas tran v_bl find v(bl0) at=$&t_sae
meas tran v_blb find v(blb0) at=$&t_sae
let dv_se_mv = (v_blb - v_bl) * 1000
let vbl_low_mv = v_bl * 1000
let t_wl_sae_ps = (t_sae - t_wl) * 1e12
print dv_se_mv vbl_low_mv t_wl_sae_ps
let split = v(blb0) - v(bl0)
meas tran t_split100 when split=0.1 rise=1
let t_wl_split100_ps = (t_split100 - t_wl) * 1e12
print t_wl_split100_ps

* check that the word line fell and the latch read 0
meas tran wl_end find v(wl0) at=3.5n
meas tran out_end find v(out0) at=3.5n
if wl_end > 0.1 or out_end > half
  echo "column: the read did not end cleanly"
  quit 1
end
.endc
.end
