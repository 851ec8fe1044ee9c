* kumiko_sedelay: sense-enable delay chain

.subckt kumiko_sedelay WLEN DEL VWLD VDDP VDD VSS

* copy of a decoder gate
XTIE hi VDDP VSS sg13g2_tiehi
XGATE dwlb WLEN hi hi VDDP VSS sg13g2_nand3_1

* Copy of a word line driver with the gate load and wire of a row. Its output
* is the chain's output, because the three gates that follow in the control
* already give about 200 mV of bitline split at the slow corners.
XDRV dwlb DEL VWLD VDD VSS kumiko_wldrv
XLOAD0 VSS DEL VSS VSS sg13_lv_nmos w=4.8u l=0.13u
XLOAD1 VSS DEL VSS VSS sg13_lv_nmos w=4.8u l=0.13u
CWIRE DEL VSS 12f
.ends kumiko_sedelay
