.subckt ta_arbiter FA FB WINA WINB VDD VSS

* NAND LATCH
XPA1 holda FA VDD VDD sg13_lv_pmos w=1u l=0.13u ; same as every latch device
XPA2 holda holdb VDD VDD sg13_lv_pmos w=1u l=0.13u ; same as every latch device
XNA1 holda FA stacka VSS sg13_lv_nmos w=1u l=0.13u ; input on top, so the first edge pulls down at once
XNA2 stacka holdb VSS VSS sg13_lv_nmos w=1u l=0.13u ; same as every latch device
XPB1 holdb FB VDD VDD sg13_lv_pmos w=1u l=0.13u ; mirror of XPA1
XPB2 holdb holda VDD VDD sg13_lv_pmos w=1u l=0.13u ; mirror of XPA2
XNB1 holdb FB stackb VSS sg13_lv_nmos w=1u l=0.13u ; mirror of XNA1
XNB2 stackb holda VSS VSS sg13_lv_nmos w=1u l=0.13u ; mirror of XNA2

* OUTPUT INVERTERS
XPA3 WINA holda VDD VDD sg13_lv_pmos w=2u l=0.13u ; drives the output buffer
XNA3 WINA holda VSS VSS sg13_lv_nmos w=1u l=0.13u ; balanced with XPA3
XPB3 WINB holdb VDD VDD sg13_lv_pmos w=2u l=0.13u ; mirror of XPA3
XNB3 WINB holdb VSS VSS sg13_lv_nmos w=1u l=0.13u ; mirror of XNA3
.ends
