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
XCLKN CLK CLKN VDD VSS steer_inv wn=0.74u wp=1.12u ; minimum, arms the latch only
XSET CLKN PREN SETN VDD VSS steer_nand2 k=1 ; minimum, off the pin-to-E path
XARM SETN ARMN ARM VDD VSS steer_nand2 k=1 ; minimum, settles long before the edge
XARMN ARM PREN ARMN VDD VSS steer_nand2 k=1 ; minimum, settles long before the edge
XGO CLK ARM GON VDD VSS steer_nand2 k=4 ; first gate from the pin, large so its own mismatch adds little A-to-B skew
XQ GON QN Q VDD VSS steer_nand2 k=6 ; second gate, drives E into AB0 and the k=8 gating NAND
XQN Q PREN QN VDD VSS steer_nand2 k=1 ; minimum, holds E and feeds back only
.ends steer_edge

.subckt ta_steer INA INB PRE FA FB PREN GA1 GB1 GD1 GA2 NA2 GB2 NB2 VDD VSS
* PRECHARGE
XPREN PRE PREN VDD VSS steer_inv wn=1.48u wp=2.24u ; twice the minimum, clears both edge captures and the precharge gates

* EDGE CAPTURE
XEA INA PREN EA EAN VDD VSS steer_edge
XEB INB PREN EB EBN VDD VSS steer_edge

* COMMON SWITCH-OVER AB, T0 AFTER THE SECOND EDGE
XAB0 EA EB AB0 VDD VSS steer_nand2 k=2 ; starts T0 and drives the first 4u inverter
XAB1 AB0 AB1A VDD VSS steer_inv wn=4u wp=6u ; two more inverters keep the shared phase longer than the top switch edges at ss_cold
XAB1B AB1A AB1B VDD VSS steer_inv wn=4u wp=6u ; part of T0, sized like XAB1 for a steady delay
XAB1C AB1B AB1 VDD VSS steer_inv wn=4u wp=6u ; part of T0, drives the 12u stage
XAB2 AB1 ABN VDD VSS steer_inv wn=12u wp=18u ; drives ABN into both k=8 NAND3s, a sharp end of the shared phase for A and B alike
XAB3 ABN AB VDD VSS steer_inv wn=0.74u wp=1.12u ; minimum, AB feeds only the IB2 gating

* OVER-RANGE AND COMPARATOR TERMS
XOV FA FB OVN VDD VSS steer_nor2 ; minimum, over-range acts nanoseconds after the edges
XFAN FA FAN VDD VSS steer_inv wn=0.74u wp=1.12u ; minimum, light load on the comparator output
XFBN FB FBN VDD VSS steer_inv wn=0.74u wp=1.12u ; minimum, light load on the comparator output

* IB1 GATING
* The dump lets go one gate after a top switch closes, so the hand-over at the
* leading edge makes before it breaks and X1 never collapses.
XNA1 EA ABN OVN NA1 VDD VSS steer_nand3 k=8 ; drives the 24u/36u top driver with a fast edge
XNB1 EB ABN OVN NB1 VDD VSS steer_nand3 k=8 ; matched to XNA1
XGA1 NA1 GA1 VDD VSS steer_inv wn=24u wp=36u ; about 300 fF of top switch gate, edges near 60 ps at tt and 150 ps at ss_cold
XGB1 NB1 GB1 VDD VSS steer_inv wn=24u wp=36u ; matched to XGA1
XND1 NA1 NB1 GD1X VDD VSS steer_nand2 k=8 ; sized with XNA1 so the dump path keeps pace with the ramp paths
XGD1 GD1X GD1 VDD VSS steer_inv wn=24u wp=36u ; same top switch load as XGA1

* IB2 GATING
XNA2 AB FAN NA2 VDD VSS steer_nand2 ; minimum, drives 0.6u and 1.2u gates that switch an IB2 cascode gate
XNB2 AB FBN NB2 VDD VSS steer_nand2 ; minimum, drives 0.6u and 1.2u gates that switch an IB2 cascode gate
XGA2 NA2 GA2 VDD VSS steer_inv wn=0.74u wp=1.12u ; minimum, drives 0.6u and 1.2u gates that switch an IB2 cascode gate
XGB2 NB2 GB2 VDD VSS steer_inv wn=0.74u wp=1.12u ; minimum, drives 0.6u and 1.2u gates that switch an IB2 cascode gate

.ends ta_steer
