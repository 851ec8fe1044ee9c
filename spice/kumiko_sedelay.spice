* kumiko_sedelay: sense-enable delay chain

.subckt kumiko_sedelay WLEN DEL VWLD VDDP VDD VSS

* copy of a decoder gate
XTIE hi VDDP VSS sg13g2_tiehi
XGATE dwlb WLEN hi hi VDDP VSS sg13g2_nand3_1

* copy of a word line driver with the gate load of a row
XDRV dwlb dwl VWLD VDD VSS kumiko_wldrv
XLOAD0 VSS dwl VSS VSS sg13_lv_nmos w=4.8u l=0.13u
XLOAD1 VSS dwl VSS VSS sg13_lv_nmos w=4.8u l=0.13u
CWIRE dwl VSS 12f

* delay cells, set for about 200 mV of bitline split at ss_cold
XD1 d1 dwl VDDP VSS sg13g2_inv_1
XD2 DEL d1 VDDP VSS sg13g2_inv_1
.ends kumiko_sedelay
