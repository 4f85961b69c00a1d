* LOGIC PRIMITIVES
.subckt steer_inv A Y VDD VSS wn=0.74u wp=1.12u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ; minimum length for speed, width set per instance
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ; 1.5x the NMOS for equal edges
.ends steer_inv

.subckt steer_nand2 A B Y VDD VSS k=1
* The stack is split into two halves with the inputs in opposite order, so the
* gate is equally fast from either input and the A and B paths stay matched.
XMNA1 Y A N1 VSS sg13_lv_nmos w={0.74u*k} l=0.13u ; half of a stacked pair at twice the inverter width
XMNB1 N1 B VSS VSS sg13_lv_nmos w={0.74u*k} l=0.13u ; half of a stacked pair at twice the inverter width
XMNB2 Y B N2 VSS sg13_lv_nmos w={0.74u*k} l=0.13u ; mirror half, inputs swapped
XMNA2 N2 A VSS VSS sg13_lv_nmos w={0.74u*k} l=0.13u ; mirror half, inputs swapped
XMPA Y A VDD VDD sg13_lv_pmos w={1.12u*k} l=0.13u ; same pull-up as the inverter
XMPB Y B VDD VDD sg13_lv_pmos w={1.12u*k} l=0.13u ; same pull-up as the inverter
.ends steer_nand2

.subckt steer_nand3 A B C Y VDD VSS k=1
XMNA Y A N1 VSS sg13_lv_nmos w={2.2u*k} l=0.13u ; stack of three at three times the inverter width
XMNB N1 B N2 VSS sg13_lv_nmos w={2.2u*k} l=0.13u ; stack of three at three times the inverter width
XMNC N2 C VSS VSS sg13_lv_nmos w={2.2u*k} l=0.13u ; stack of three at three times the inverter width
XMPA Y A VDD VDD sg13_lv_pmos w={1.12u*k} l=0.13u ; same pull-up as the inverter
XMPB Y B VDD VDD sg13_lv_pmos w={1.12u*k} l=0.13u ; same pull-up as the inverter
XMPC Y C VDD VDD sg13_lv_pmos w={1.12u*k} l=0.13u ; same pull-up as the inverter
.ends steer_nand3

.subckt steer_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; same pull-down as the inverter
XMNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; same pull-down as the inverter
XMPA1 Y A N1 VDD sg13_lv_pmos w=1.12u l=0.13u ; half of a stacked pair, split for symmetry
XMPB1 N1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ; half of a stacked pair, split for symmetry
XMPB2 Y B N2 VDD sg13_lv_pmos w=1.12u l=0.13u ; mirror half, inputs swapped
XMPA2 N2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ; mirror half, inputs swapped
.ends steer_nor2

* EDGE CAPTURE
* ARM is set while the input is low outside precharge, and a rising input sets
* E only while ARM is high. An input already high when precharge ends, or one
* that rose during precharge, is therefore ignored until its next rising edge.
* The path from the pin to E is two gates, sized up, so the A and B delays
* match to about a picosecond.
.subckt steer_edge CLK PREN Q QN VDD VSS
XCLKN CLK CLKN VDD VSS steer_inv wn=0.74u wp=1.12u
XSET CLKN PREN SETN VDD VSS steer_nand2 k=1
XARM SETN ARMN ARM VDD VSS steer_nand2 k=1
XARMN ARM PREN ARMN VDD VSS steer_nand2 k=1
XGO CLK ARM GON VDD VSS steer_nand2 k=4
XQ GON QN Q VDD VSS steer_nand2 k=6
XQN Q PREN QN VDD VSS steer_nand2 k=1
.ends steer_edge

.subckt ta_steer INA INB PRE FA FB PREN GA1 GB1 GD1 GA2 NA2 GB2 NB2 VDD VSS
* PRECHARGE
XPREN PRE PREN VDD VSS steer_inv wn=1.48u wp=2.24u

* EDGE CAPTURE
XEA INA PREN EA EAN VDD VSS steer_edge
XEB INB PREN EB EBN VDD VSS steer_edge

* COMMON SWITCH-OVER AB, T0 AFTER THE SECOND EDGE
XAB0 EA EB AB0 VDD VSS steer_nand2 k=2
XAB1 AB0 AB1A VDD VSS steer_inv wn=4u wp=6u ; two more inverters keep the shared phase longer than the top switch edges at ss_cold
XAB1B AB1A AB1B VDD VSS steer_inv wn=4u wp=6u
XAB1C AB1B AB1 VDD VSS steer_inv wn=4u wp=6u
XAB2 AB1 ABN VDD VSS steer_inv wn=12u wp=18u
XAB3 ABN AB VDD VSS steer_inv wn=0.74u wp=1.12u

* OVER-RANGE AND COMPARATOR TERMS
XOV FA FB OVN VDD VSS steer_nor2
XFAN FA FAN VDD VSS steer_inv wn=0.74u wp=1.12u
XFBN FB FBN VDD VSS steer_inv wn=0.74u wp=1.12u

* IB1 GATING
* The dump lets go one gate after a top switch closes, so the hand-over at the
* leading edge makes before it breaks and X1 never collapses.
XNA1 EA ABN OVN NA1 VDD VSS steer_nand3 k=8
XNB1 EB ABN OVN NB1 VDD VSS steer_nand3 k=8
XGA1 NA1 GA1 VDD VSS steer_inv wn=24u wp=36u
XGB1 NB1 GB1 VDD VSS steer_inv wn=24u wp=36u
XND1 NA1 NB1 GD1X VDD VSS steer_nand2 k=8
XGD1 GD1X GD1 VDD VSS steer_inv wn=24u wp=36u

* IB2 GATING
XNA2 AB FAN NA2 VDD VSS steer_nand2
XNB2 AB FBN NB2 VDD VSS steer_nand2
XGA2 NA2 GA2 VDD VSS steer_inv wn=0.74u wp=1.12u
XGB2 NB2 GB2 VDD VSS steer_inv wn=0.74u wp=1.12u

.ends ta_steer
