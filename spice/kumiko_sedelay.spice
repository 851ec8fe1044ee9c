* kumiko_sedelay: sense-enable delay chain

.subckt kumiko_sedelay WLEN RD DEL SAE WLCUT_N VWLD VWLR VDDP VDD VSS

* copy of a decoder gate with its buffer, and of a word line driver
XTIE hi VDDP VSS sg13g2_tiehi
XGATE dselb WLEN hi hi hi VDDP VSS sg13g2_nand4_1
XGBUF dsel dselb VDDP VSS sg13g2_inv_2
XGDRV dwlb dsel VDDP VSS sg13g2_inv_4
XDRV dwlb DEL VWLD VDD VSS kumiko_wldrv

* Kick: a gate of its own, timed as the decoder's final gate and its first
* inverter, lifts a 60 fF MIM cap's bottom plate as a read's word line and the
* copy rise, so that the cap returns to VWLR about the charge that they take
* from it through the read select (50 to 90 fC over the corners); without it
* VWLR dipped 18.6 to 31.4 mV. It sits on VWLR, beside the 3 pF decoupling:
* on VWLD, behind the read select switch, it lifted the read's word line
* 8.8 mV over the rail at tt. RD keeps it still on a write, which takes
* nothing from VWLR and holds VWLD at VDD.
* The cap's fall at WLEN's fall takes the charge back while no word line is
* up. Its own gate keeps the kick's load off the copy's timing.
* nand4_1, the decoder's final gate, for the same delay from WLEN
XKGATE kickb WLEN RD hi hi VDDP VSS sg13g2_nand4_1
* inv_2, the decoder's first buffer, so that the kick rises with the word line
* and drives the 60 fF in about the word line's own rise
XKINV kick kickb VDDP VSS sg13g2_inv_2
XCKICK VWLR kick cap_cmim w=6.3e-6 l=6.3e-6 m=1

* Half a row of access gates and wire on the copy, so that DEL rises with the
* word line's own slope and the chain tracks it over the corners. This load
* sets the timing; retune it with the column and access benches.
XLOAD VSS DEL VSS VSS sg13_lv_nmos w=4.8u l=0.13u
CWIRE DEL VSS 6f

* SAE on a read, tapered to the load of 16 sense amplifiers
XSET sae_n DEL RD VDDP VSS sg13g2_nand2_2
XBUF0 sae0 sae_n VDDP VSS sg13g2_inv_2
XBUF1 sae1 sae0 VDDP VSS sg13g2_inv_4
XBUF2 SAE sae1 VDDP VSS sg13g2_inv_16

* Cut the word line at the decoder as SAE rises, so that the low bitline stops
* falling one decoder gate and driver after SAE.
XCUT WLCUT_N sae0 VDDP VSS sg13g2_inv_4
.ends kumiko_sedelay
