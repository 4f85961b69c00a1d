.subckt ta_core INA INB PRE RA RB VTH FA FB VBN VCN VBC VDD VSS
XSTEER INA INB PRE FA FB PREN GA1 GB1 GD1 GA2 NA2 GB2 NB2 VDD VSS ta_steer
XRC RA RB VTH FA FB PREN GA1 GB1 GD1 GA2 NA2 GB2 NB2 VBN VCN VBC VDD VSS ta_rampcore

* ESTIMATED WIRE LOADS
* From the gating logic beside the drawn core to its switches, at about 0.1 fF/um.
XWFA FA VSS cparasitic c=6f ; comparator to the gating
XWFB FB VSS cparasitic c=6f ; comparator to the gating
XWGA1 GA1 VSS cparasitic c=5f ; driver to the IB1 switch
XWGB1 GB1 VSS cparasitic c=5f ; driver to the IB1 switch
XWGD1 GD1 VSS cparasitic c=5f ; driver to the IB1 switch
XWPREN PREN VSS cparasitic c=5f ; to both precharge switches
.ends ta_core
