.subckt ta_comp RAMP VTH OUT VBC VDD VSS

* PREAMPLIFIER
XM1 mirror RAMP tail VSS sg13_lv_nmos w=10u l=1u ng=2 ; 10 um2 halves the load on the ramp node, weak inversion for gm/Id
XM2 stage VTH tail VSS sg13_lv_nmos w=10u l=1u ng=2 ; matches XM1
XM3 mirror mirror VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 ; low Vsg keeps XM1 out of triode near VDD, short for a fast mirror pole
XM4 stage mirror VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 ; matches XM3
XM5 tail VBC VSS VSS sg13_lv_nmos w=4u l=1u ; twice the 2u/1u bias diode, 20 uA

* OUTPUT INVERTER
* The pull-down is kept weak on purpose. It raises the threshold so that OUT rises early on the falling stage
* node, and it limits the static current when the stage node rests at the tail level (about 0.43 V at ff hot).
XM6 OUT stage VDD VDD sg13_lv_pmos w=4u l=0.13u ; fast rise into 20 fF
XM7 OUT stage VSS VSS sg13_lv_nmos w=0.3u l=2u ; weak pull-down, see above
.ends
