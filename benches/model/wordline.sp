* kumiko-sram model block: word line and SAE on the rail with their loads
.include header.spice
.include cells.spice
.include spice/kumiko_sedelay.spice
.include loads.spice
.include benches/column_read.inc

.options klu method=gear reltol=1e-4
.save v(vdd) v(sae) v(wl0)

.control
* At low supply SAE can miss the read phase, which ends 5 ns after the clock
* edge, so the run covers the phase and the crossings are measured only where
* they exist.
let supply = @vdd[dc]
if supply ge 0.995
  tran 2p 3.5n
else
  tran 2p 7n
end
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
meas tran wl_peak max v(wl0)
meas tran sae_peak max v(sae)
let sae_fired = 0
if wl_peak > half and sae_peak > half
  let sae_fired = 1
end
print sae_fired
if sae_fired eq 0
  quit 0
end
meas tran t_wl when v(wl0)=half rise=1
meas tran t_sae when v(sae)=half rise=1
let wl_sae_ps = (t_sae - t_wl) * 1e12
print wl_sae_ps

* word line from its 50% point
let time_from_wl = time - t_wl
wrdata wordline.txt time_from_wl v(wl0)
.endc
.end
