* kumiko-sram model reference: read of the column on transistors
.include header.spice
.include cells.spice
.include spice/kumiko_sedelay.spice
.include benches/stim/column.inc
.include benches/column_read.inc

.options klu method=gear reltol=1e-4
.save v(vdd) v(sae) v(wl0) v(bl0) v(blb0)

.control
tran 2p 3n

meas tran supply find v(vdd) at=0.5n
let half = supply / 2

* split against time from the word line's 50% point, and at SAE
meas tran t_wl when v(wl0)=half rise=1
meas tran t_sae when v(sae)=half rise=1
let split = v(blb0) - v(bl0)
let t_100 = t_wl + 100p
let t_200 = t_wl + 200p
let t_300 = t_wl + 300p
meas tran split_100 find split at=$&t_100
meas tran split_200 find split at=$&t_200
meas tran split_300 find split at=$&t_300
meas tran split_sae find split at=$&t_sae
meas tran bl_sae find v(bl0) at=$&t_sae
let wl_sae_ps = (t_sae - t_wl) * 1e12
let split_100_mv = split_100 * 1000
let split_200_mv = split_200 * 1000
let split_300_mv = split_300 * 1000
let split_sae_mv = split_sae * 1000
let bl_sae_mv = bl_sae * 1000
print wl_sae_ps split_100_mv split_200_mv split_300_mv split_sae_mv bl_sae_mv

* split against time from the word line's 50% point, for the datasheet
let time_from_wl = time - t_wl
wrdata reference_split.txt time_from_wl split
.endc
.end
