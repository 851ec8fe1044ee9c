* kumiko-sram model block: sense offset and its threshold sensitivities
.include header.spice
.include cells.spice

* amplifier under test on a column's bitline load
xsa bl blb sae out outb vdd 0 kumiko_senseamp
vdd vdd 0 {vdd}
cbl bl 0 30f
cblb blb 0 30f

* Both bitlines sit at the precharge level, BL lowered by the split under
* test. The 20k feed holds them between runs and lets them float during a
* decision.
vbl bl_src 0 {vdd}
vblb blb_src 0 {vdd}
rbl bl_src bl 20k
rblb blb_src blb 20k

* SAE through the last two stages of the control's taper
vsae sae_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
xbuf1 sae_n sae_src vdd 0 sg13g2_inv_4
xbuf2 sae sae_n vdd 0 sg13g2_inv_16

* the other 15 amplifiers on SAE, and the strobe gate
vrest rest 0 {vdd}
xrest1 rest rest sae r1 r1b vdd 0 kumiko_senseamp
xrest2 rest rest sae r2 r2b vdd 0 kumiko_senseamp
xrest3 rest rest sae r3 r3b vdd 0 kumiko_senseamp
xrest4 rest rest sae r4 r4b vdd 0 kumiko_senseamp
xrest5 rest rest sae r5 r5b vdd 0 kumiko_senseamp
xrest6 rest rest sae r6 r6b vdd 0 kumiko_senseamp
xrest7 rest rest sae r7 r7b vdd 0 kumiko_senseamp
xrest8 rest rest sae r8 r8b vdd 0 kumiko_senseamp
xrest9 rest rest sae r9 r9b vdd 0 kumiko_senseamp
xrest10 rest rest sae r10 r10b vdd 0 kumiko_senseamp
xrest11 rest rest sae r11 r11b vdd 0 kumiko_senseamp
xrest12 rest rest sae r12 r12b vdd 0 kumiko_senseamp
xrest13 rest rest sae r13 r13b vdd 0 kumiko_senseamp
xrest14 rest rest sae r14 r14b vdd 0 kumiko_senseamp
xrest15 rest rest sae r15 r15b vdd 0 kumiko_senseamp
xstrobe rds_n sae vdd vdd 0 sg13g2_nand2_2
.ic v(r1)={vdd} v(r2)={vdd} v(r3)={vdd} v(r4)={vdd} v(r5)={vdd} v(r6)={vdd} v(r7)={vdd} v(r8)={vdd}
.ic v(r9)={vdd} v(r10)={vdd} v(r11)={vdd} v(r12)={vdd} v(r13)={vdd} v(r14)={vdd} v(r15)={vdd}
.ic v(r1b)={vdd} v(r2b)={vdd} v(r3b)={vdd} v(r4b)={vdd} v(r5b)={vdd} v(r6b)={vdd} v(r7b)={vdd} v(r8b)={vdd}
.ic v(r9b)={vdd} v(r10b)={vdd} v(r11b)={vdd} v(r12b)={vdd} v(r13b)={vdd} v(r14b)={vdd} v(r15b)={vdd}

.options klu method=gear reltol=1e-4
.save v(out) v(outb) v(sae)

.control
let supply = @vdd[dc]
let shift = 0.01

* Bisect the split that balances the latch, first for the nominal amplifier
* (the tail moved by nothing), then with one device of each symmetric pair
* and the tail moved. OUT ending below OUTB reads as a lower BL. A latch
* that is slow at a low supply has still begun to lean the right way by the
* end of the run, so only the sign of OUT - OUTB is taken.
let moved = 0
foreach device n.xsa.xmtail.nsg13_lv_nmos n.xsa.xmnl.nsg13_lv_nmos n.xsa.xmpl.nsg13_lv_pmos n.xsa.xmisl.nsg13_lv_pmos n.xsa.xmtail.nsg13_lv_nmos
  alter $device delvto = $&moved
  let low = -0.06
  let high = 0.06
  let step = 0
  while step lt 11
    let middle = (low + high) / 2
    let level = supply - middle
    alter vbl dc = $&level
    tran 5p 1.6n
    meas tran out_end find v(out) at=1.5n
    meas tran outb_end find v(outb) at=1.5n
    if out_end lt outb_end
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let offset_mv = (low + high) / 2 * 1000
  echo "offset $device $&moved $&offset_mv"
  alter $device delvto = 0
  let moved = shift
end
print shift
.endc
.end
