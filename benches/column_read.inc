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

* decoder gates with their buffers and row drivers: row 0 selected, the others held off
xtie hi vdd 0 sg13g2_tiehi
xtielo lo vdd 0 sg13g2_tielo
xgate0 selb0 hi hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf0 sel0 selb0 vdd 0 sg13g2_inv_2
xgdrv0 wlb0 sel0 vdd 0 sg13g2_inv_4
xdrv0 wlb0 wl0 vwld vdd 0 kumiko_wldrv
xgate1 selb1 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf1 sel1 selb1 vdd 0 sg13g2_inv_2
xgdrv1 wlb1 sel1 vdd 0 sg13g2_inv_4
xdrv1 wlb1 wl1 vwld vdd 0 kumiko_wldrv
xgate2 selb2 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf2 sel2 selb2 vdd 0 sg13g2_inv_2
xgdrv2 wlb2 sel2 vdd 0 sg13g2_inv_4
xdrv2 wlb2 wl2 vwld vdd 0 kumiko_wldrv
xgate3 selb3 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf3 sel3 selb3 vdd 0 sg13g2_inv_2
xgdrv3 wlb3 sel3 vdd 0 sg13g2_inv_4
xdrv3 wlb3 wl3 vwld vdd 0 kumiko_wldrv
xgate4 selb4 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf4 sel4 selb4 vdd 0 sg13g2_inv_2
xgdrv4 wlb4 sel4 vdd 0 sg13g2_inv_4
xdrv4 wlb4 wl4 vwld vdd 0 kumiko_wldrv
xgate5 selb5 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf5 sel5 selb5 vdd 0 sg13g2_inv_2
xgdrv5 wlb5 sel5 vdd 0 sg13g2_inv_4
xdrv5 wlb5 wl5 vwld vdd 0 kumiko_wldrv
xgate6 selb6 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf6 sel6 selb6 vdd 0 sg13g2_inv_2
xgdrv6 wlb6 sel6 vdd 0 sg13g2_inv_4
xdrv6 wlb6 wl6 vwld vdd 0 kumiko_wldrv
xgate7 selb7 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf7 sel7 selb7 vdd 0 sg13g2_inv_2
xgdrv7 wlb7 sel7 vdd 0 sg13g2_inv_4
xdrv7 wlb7 wl7 vwld vdd 0 kumiko_wldrv
xgate8 selb8 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf8 sel8 selb8 vdd 0 sg13g2_inv_2
xgdrv8 wlb8 sel8 vdd 0 sg13g2_inv_4
xdrv8 wlb8 wl8 vwld vdd 0 kumiko_wldrv
xgate9 selb9 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf9 sel9 selb9 vdd 0 sg13g2_inv_2
xgdrv9 wlb9 sel9 vdd 0 sg13g2_inv_4
xdrv9 wlb9 wl9 vwld vdd 0 kumiko_wldrv
xgate10 selb10 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf10 sel10 selb10 vdd 0 sg13g2_inv_2
xgdrv10 wlb10 sel10 vdd 0 sg13g2_inv_4
xdrv10 wlb10 wl10 vwld vdd 0 kumiko_wldrv
xgate11 selb11 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf11 sel11 selb11 vdd 0 sg13g2_inv_2
xgdrv11 wlb11 sel11 vdd 0 sg13g2_inv_4
xdrv11 wlb11 wl11 vwld vdd 0 kumiko_wldrv
xgate12 selb12 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf12 sel12 selb12 vdd 0 sg13g2_inv_2
xgdrv12 wlb12 sel12 vdd 0 sg13g2_inv_4
xdrv12 wlb12 wl12 vwld vdd 0 kumiko_wldrv
xgate13 selb13 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf13 sel13 selb13 vdd 0 sg13g2_inv_2
xgdrv13 wlb13 sel13 vdd 0 sg13g2_inv_4
xdrv13 wlb13 wl13 vwld vdd 0 kumiko_wldrv
xgate14 selb14 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf14 sel14 selb14 vdd 0 sg13g2_inv_2
xgdrv14 wlb14 sel14 vdd 0 sg13g2_inv_4
xdrv14 wlb14 wl14 vwld vdd 0 kumiko_wldrv
xgate15 selb15 lo hi wlen wlcut_n vdd 0 sg13g2_nand4_1
xgbuf15 sel15 selb15 vdd 0 sg13g2_inv_2
xgdrv15 wlb15 sel15 vdd 0 sg13g2_inv_4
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
xsed wlen rd del sae wlcut_n vwld vwlr vdd vdd 0 kumiko_sedelay
cwlcut wlcut_n 0 10f
xrds rds_n sae hi vdd 0 sg13g2_nand2_2
xrdsbuf rds rds_n vdd 0 sg13g2_inv_4
crds rds 0 15f
