Input-referred offset of the sense amplifier
.include spice/kumiko_sedelay.spice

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

* one output latch bit on OUT and OUTB, on the read strobe
xset setn outb rds vdd 0 sg13g2_nand2b_1
xrst rstn out rds vdd 0 sg13g2_nand2b_1

* SAE from the macro's own delay chain: WLEN from the control's buffer, fed
* through 200 ohm with a 100 ps edge, the copy word line on the read rail at
* trim code 2, RD high for a read, and the chain's taper to SAE
xsed wlen hi del sae wlcut_n vwld vwlr vdd vdd 0 kumiko_sedelay
vwlen wlen_gen 0 pwl(0 0 0.05n 0 0.15n {vdd})
rwlen wlen_gen wlen_r 200
cwlen_r wlen_r 0 20f
xbwlen wlen wlen_r vdd 0 sg13g2_buf_4
xtie hi vdd 0 sg13g2_tiehi
xtielo lo vdd 0 sg13g2_tielo
xwdeh wde_hold wlen del vdd 0 sg13g2_or2_1

* rail settled at code 2 with the read select on
xrail vdd 0 rail_en wls_en trim1 trim0 write vwld vwlr kumiko_wlrail
rrail_en rail_en vdd 1k
rwls_en wls_en vdd 1k
rtrim1 trim1 vdd 1k
rtrim0 trim0 0 1k
rwrite write 0 1k

* Rest of the SAE load: the other 15 amplifiers as one, with m=15 on the kit's
* devices, and the read strobe gate. The copies share a mismatch draw, which a
* load can bear, and SAE and the latch time come out as with 15 instances at a
* quarter of the run time.
vdummy dummy_low 0 {vdd - 0.1}
xdmnl dout doutb dtail 0 sg13_lv_nmos w=2u l=0.13u m=15
xdmnr doutb dout dtail 0 sg13_lv_nmos w=2u l=0.13u m=15
xdmpl dout doutb vdd vdd sg13_lv_pmos w=1u l=0.13u m=15
xdmpr doutb dout vdd vdd sg13_lv_pmos w=1u l=0.13u m=15
xdmisl dout sae vdd vdd sg13_lv_pmos w=1u l=0.13u m=15
xdmisr doutb sae dummy_low vdd sg13_lv_pmos w=1u l=0.13u m=15
xdmtail dtail sae 0 0 sg13_lv_nmos w=2u l=0.13u m=15
xrds rds_n sae hi vdd 0 sg13g2_nand2_2
xrdsbuf rds rds_n vdd 0 sg13g2_inv_4

* SAE wire: 5 fF from the control to the array's edge and 4.4 fF in each of
* the 16 drawn slices (the extracted slice's total on SAE)
csae sae 0 75f

* Fan-out one stage past SAE's own loads, lumped at the kit gates' input
* charge (2.9 fF a nand4_1 input, 3.6 fF a nand2b_1 strobe input, at tt): the
* decoder's 16 final gates on WLEN and on WLCUT_N, and 15 more output bits on
* RDS, each with its wire. None of them hangs on SAE, and real gates here take
* four times the run time for under 0.1 ps of resolve time at ss_cold.
cwlen wlen 0 57f
cwlcut wlcut_n 0 56f
crds rds 0 125f

.options klu method=gear reltol=1e-4
.save v(vdd) v(sae) v(bl) v(blb) v(out) v(outb)

.control
let supply = @vdd[dc]
let half = supply / 2

* time the latch with 100 mV of either sign, and keep the worse
let worst = 0
foreach split 0.1 -0.1
  alterparam dv = $split
  reset
  tran 5p 1.8n
  meas tran out_start find v(out) at=0.2n
  meas tran bl_start find v(bl) at=0.2n
  if abs(out_start - bl_start) gt 0.01
    echo "offset: OUT does not follow BL before SAE"
    quit 1
  end
  meas tran t_sae when v(sae)=half rise=1
  let t_out = 1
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
  tran 5p 1.8n
  meas tran out_end find v(out) at=1.75n
  meas tran outb_end find v(outb) at=1.75n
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
  tran 5p 1.8n
  meas tran out_end find v(out) at=1.75n
  meas tran outb_end find v(outb) at=1.75n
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
