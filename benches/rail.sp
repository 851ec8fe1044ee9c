* kumiko-sram word line rail start-up bench

* rail under test at trim code 2, on its own supply branch for the bleed current
xrail vdd_rail 0 rail_en wls_en trim1 trim0 write vwld vwlr kumiko_wlrail
vdd vdd 0 {vdd}
vrail vdd vdd_rail 0

* 16 row drivers and the delay chain's copy on VWLD, all rows off
xdrv0 wlb wl0 vwld vdd 0 kumiko_wldrv
xdrv1 wlb wl1 vwld vdd 0 kumiko_wldrv
xdrv2 wlb wl2 vwld vdd 0 kumiko_wldrv
xdrv3 wlb wl3 vwld vdd 0 kumiko_wldrv
xdrv4 wlb wl4 vwld vdd 0 kumiko_wldrv
xdrv5 wlb wl5 vwld vdd 0 kumiko_wldrv
xdrv6 wlb wl6 vwld vdd 0 kumiko_wldrv
xdrv7 wlb wl7 vwld vdd 0 kumiko_wldrv
xdrv8 wlb wl8 vwld vdd 0 kumiko_wldrv
xdrv9 wlb wl9 vwld vdd 0 kumiko_wldrv
xdrv10 wlb wl10 vwld vdd 0 kumiko_wldrv
xdrv11 wlb wl11 vwld vdd 0 kumiko_wldrv
xdrv12 wlb wl12 vwld vdd 0 kumiko_wldrv
xdrv13 wlb wl13 vwld vdd 0 kumiko_wldrv
xdrv14 wlb wl14 vwld vdd 0 kumiko_wldrv
xdrv15 wlb wl15 vwld vdd 0 kumiko_wldrv
xdrv16 wlb wl16 vwld vdd 0 kumiko_wldrv
cwl0 wl0 0 30f
cwl1 wl1 0 30f
cwl2 wl2 0 30f
cwl3 wl3 0 30f
cwl4 wl4 0 30f
cwl5 wl5 0 30f
cwl6 wl6 0 30f
cwl7 wl7 0 30f
cwl8 wl8 0 30f
cwl9 wl9 0 30f
cwl10 wl10 0 30f
cwl11 wl11 0 30f
cwl12 wl12 0 30f
cwl13 wl13 0 30f
cwl14 wl14 0 30f
cwl15 wl15 0 30f
cwl16 wl16 0 30f
rwlb wlb vdd 1k

* controls through kit buffers from 200 ohm sources: RAIL_EN at E1 = 10 ns,
* WLS_EN at E2 = 20 ns, trim code 2, read select
vrail_en rail_en_gen 0 pwl(0 0 10n 0 10.1n {vdd})
vwls_en wls_en_gen 0 pwl(0 0 20n 0 20.1n {vdd})
vtrim1 trim1_gen 0 {vdd}
vtrim0 trim0_gen 0 0
vwrite write_gen 0 0
rrail_en rail_en_gen rail_en_src 200
rwls_en wls_en_gen wls_en_src 200
rtrim1 trim1_gen trim1_src 200
rtrim0 trim0_gen trim0_src 200
rwrite write_gen write_src 200
crail_en rail_en_src 0 20f
cwls_en wls_en_src 0 20f
ctrim1 trim1_src 0 20f
ctrim0 trim0_src 0 20f
cwrite write_src 0 20f
xbrail_en rail_en rail_en_src vdd 0 sg13g2_buf_1
xbwls_en wls_en wls_en_src vdd 0 sg13g2_buf_1
xbtrim1 trim1 trim1_src vdd 0 sg13g2_buf_1
xbtrim0 trim0 trim0_src vdd 0 sg13g2_buf_1
xbwrite write write_src vdd 0 sg13g2_buf_1

* VWLD starts at 0 V, below the 0.2 to 0.7 V that it holds in the macro while
* waking, so that the charge it takes from VWLR at E2 is the largest it can be
.ic v(vwld)=0

.options klu method=gear reltol=1e-4
.save v(vdd) v(vwlr) v(vwld) i(vrail)
.control
tran 0.1n 140n

* seeds that fail the row if a measure does not run
let v_first = 0
let v_settled = 10
let i_bleed = -1

* rail at the edge that launches the first read (E3), against its settled level
meas tran supply find v(vdd) at=5n
meas tran v_first find v(vwlr) at=30n
meas tran v_settled find v(vwlr) at=140n
meas tran i_bleed avg i(vrail) from=130n to=140n
let rail_error_mv = abs(v_first - v_settled) * 1000
let step_mv = (supply - v_settled) * 1000
let bleed_ua = i_bleed * 1e6
print rail_error_mv step_mv bleed_ua
.endc

.end
