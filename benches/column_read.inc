* Column read: rail, row drivers, read phase and delay chain

* supply, with the write path held off
vdd vdd 0 {vdd}
rdin din 0 1k
rdinb dinb 0 1k
rwde_src wde_src 0 1k
xwde wde wde_src vdd 0 sg13g2_buf_4

* rail at trim code 2, awake
xrail vdd 0 rail_en wls_en trim1 trim0 write vwld vwlr kumiko_wlrail
rrail_en rail_en vdd 1k
rwls_en wls_en vdd 1k
rtrim1 trim1 vdd 1k
rtrim0 trim0 0 1k
rwrite write 0 1k

* decoder gates and row drivers: row 0 selected, the others held off
xtie hi vdd 0 sg13g2_tiehi
xtielo lo vdd 0 sg13g2_tielo
xgate0 wlb0 hi hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv0 wlb0 wl0 vwld vdd 0 kumiko_wldrv
xgate1 wlb1 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv1 wlb1 wl1 vwld vdd 0 kumiko_wldrv
xgate2 wlb2 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv2 wlb2 wl2 vwld vdd 0 kumiko_wldrv
xgate3 wlb3 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv3 wlb3 wl3 vwld vdd 0 kumiko_wldrv
xgate4 wlb4 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv4 wlb4 wl4 vwld vdd 0 kumiko_wldrv
xgate5 wlb5 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv5 wlb5 wl5 vwld vdd 0 kumiko_wldrv
xgate6 wlb6 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv6 wlb6 wl6 vwld vdd 0 kumiko_wldrv
xgate7 wlb7 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv7 wlb7 wl7 vwld vdd 0 kumiko_wldrv
xgate8 wlb8 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv8 wlb8 wl8 vwld vdd 0 kumiko_wldrv
xgate9 wlb9 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv9 wlb9 wl9 vwld vdd 0 kumiko_wldrv
xgate10 wlb10 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv10 wlb10 wl10 vwld vdd 0 kumiko_wldrv
xgate11 wlb11 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv11 wlb11 wl11 vwld vdd 0 kumiko_wldrv
xgate12 wlb12 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv12 wlb12 wl12 vwld vdd 0 kumiko_wldrv
xgate13 wlb13 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv13 wlb13 wl13 vwld vdd 0 kumiko_wldrv
xgate14 wlb14 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv14 wlb14 wl14 vwld vdd 0 kumiko_wldrv
xgate15 wlb15 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xdrv15 wlb15 wl15 vwld vdd 0 kumiko_wldrv

* read phase and its gates as the control has them, from a clock through 200 ohm
vclk clk_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk_r 200
cclk clk_r 0 20f
xbclk clk clk_r vdd 0 sg13g2_buf_1
xph ph clk hi vdd 0 sg13g2_and2_2
xrd rd clk hi hi vdd 0 sg13g2_and3_1
xwlen wlen ph vdd 0 sg13g2_buf_4
cwlen wlen 0 10f
xpchh pch_hold ph wde vdd 0 sg13g2_or2_1
xpch pchb pch_hold vdd 0 sg13g2_buf_4

* delay chain, with the read strobe on SAE as in the macro
xsed wlen rd del sae wlcut_n vwld vdd vdd 0 kumiko_sedelay
cwlcut wlcut_n 0 10f
xrds rds_n sae hi vdd 0 sg13g2_nand2_2
xrdsbuf rds rds_n vdd 0 sg13g2_inv_4
crds rds 0 15f
