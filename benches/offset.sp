Input-referred offset of the sense amplifier

* amplifier under test on a column's bitline load
xsa bl blb sae out outb vdd 0 kumiko_senseamp
vdd vdd 0 {vdd}
cbl bl 0 25f
cblb blb 0 25f
cbl_wire bl 0 6f
cblb_wire blb 0 6f

* Both bitlines sit at the precharge level, BL lowered by dv. The 20k feed keeps
* them at that level between runs but lets them float for the few hundred
* picoseconds of a decision, so kickback through the isolation devices stays.
.param dv = 0.1
vbl bl_src 0 {vdd - dv}
vblb blb_src 0 {vdd}
rbl bl_src bl 20k
rblb blb_src blb 20k

* one output latch bit on OUT and OUTB, strobe held low
xset setn outb rds vdd 0 sg13g2_nand2b_1
xrst rstn out rds vdd 0 sg13g2_nand2b_1
vrds rds 0 0

* SAE from the control's buffer through a 200 ohm source with a 100 ps edge
vsae sae_gen 0 pwl(0 0 0.3n 0 0.4n {vdd})
rsae sae_gen sae_r 200
csae_r sae_r 0 20f
xbsae sae sae_r vdd 0 sg13g2_buf_8

* Rest of the SAE load: the other 15 amplifiers as one, with m=15 on the kit's
* devices, plus the strobe delay gate and the wire. The copies share a mismatch
* draw, which a load can bear, and SAE and the latch time come out as with 15
* instances at a quarter of the run time.
vdummy dummy_low 0 {vdd - 0.1}
xdmnl dout doutb dtail 0 sg13_lv_nmos w=2u l=0.13u m=15
xdmnr doutb dout dtail 0 sg13_lv_nmos w=2u l=0.13u m=15
xdmpl dout doutb vdd vdd sg13_lv_pmos w=1u l=0.13u m=15
xdmpr doutb dout vdd vdd sg13_lv_pmos w=1u l=0.13u m=15
xdmisl dout sae vdd vdd sg13_lv_pmos w=1u l=0.13u m=15
xdmisr doutb sae dummy_low vdd sg13_lv_pmos w=1u l=0.13u m=15
xdmtail dtail sae 0 0 sg13_lv_nmos w=2u l=0.13u m=15
xrdly saed sae vdd 0 sg13g2_dlygate4sd1_1
csae sae 0 15f

.options klu method=gear
.save v(vdd) v(sae) v(bl) v(blb) v(out) v(outb)

.control
let supply = @vdd[dc]
let half = supply / 2

* time the latch with 100 mV of either sign, and keep the worse
let worst = 0
foreach split 0.1 -0.1
  alterparam dv = $split
  reset
  tran 5p 1.1n
  meas tran out_start find v(out) at=0.2n
  meas tran bl_start find v(bl) at=0.2n
  if abs(out_start - bl_start) gt 0.01
    echo "offset: OUT does not follow BL before SAE"
    quit 1
  end
  meas tran t_sae when v(sae)=half rise=1
  if $split gt 0
    meas tran t_out when v(out)=half fall=1
  else
    meas tran t_out when v(outb)=half fall=1
  end
  let took = (t_out - t_sae) * 1e12
  if took gt worst
    let worst = took
  end
  destroy all
end
let resolve_ps = worst
print resolve_ps

* Bisect the split at which the decision flips. OUT ending below OUTB reads as
* a lower BL, so the offset is the BLB - BL split that balances the latch.
let low = -0.06
let high = 0.06

* check that the ends of the range give opposite decisions
foreach end_split -0.06 0.06
  alterparam dv = $end_split
  reset
  tran 5p 1.1n
  meas tran out_end find v(out) at=1.1n
  meas tran outb_end find v(outb) at=1.1n
  if $end_split lt 0 and out_end lt outb_end
    echo "offset: BL 60 mV above BLB still reads as a low BL"
    quit 1
  end
  if $end_split gt 0 and out_end gt outb_end
    echo "offset: BL 60 mV below BLB still reads as a high BL"
    quit 1
  end
  destroy all
end

* halve the range 12 times, to 0.03 mV
let step = 0
while step lt 12
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 5p 1.1n
  meas tran out_end find v(out) at=1.1n
  meas tran outb_end find v(outb) at=1.1n
  if out_end lt outb_end
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1000
print offset_mv
.endc
.end
