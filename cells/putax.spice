.subckt ta_buf A Y VDD VSS
XN1 MID A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; small input load
XP1 MID A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ; 1.5x the NMOS for equal edges
XN2 Y MID VSS VSS sg13_lv_nmos w=2.22u l=0.13u ; fanout of three
XP2 Y MID VDD VDD sg13_lv_pmos w=3.36u l=0.13u ; fanout of three
.ends ta_buf

.subckt putax INA INB PRE IREF TOUTA TOUTB WINA VDD VSS
XBIAS IREF VBN VCN VBC VDD VSS ta_bias
XCORE INA INB PREI RA RB VTH FA FB VBN VCN VBC VDD VSS ta_core
XARB FA FB WINI WINB VDD VSS ta_arbiter

* DIGITAL BUFFERS
XBPRE PRE PREI VDD VSS ta_buf
XBTA FA TOUTA VDD VSS ta_buf
XBTB FB TOUTB VDD VSS ta_buf
XBWIN WINI WINA VDD VSS ta_buf
* WINB drives a buffer of its own only so that both latch outputs carry the same load
XBWINB WINB WINBO VDD VSS ta_buf

* ESTIMATED WIRE LOADS
XWPRE PREI VSS cparasitic c=30f ; precharge gates and both flip-flop clears
XWTA TOUTA VSS cparasitic c=10f ; to the core edge
XWTB TOUTB VSS cparasitic c=10f ; to the core edge
XWWIN WINA VSS cparasitic c=10f ; to the core edge
.ends putax
