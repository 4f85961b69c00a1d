.subckt ta_core INA INB PRE RA RB VTH FA FB VBN VCN VBC VDD VSS
XSINK X1 X2A X2B VBN VSS ta_sinks
XSTEER INA INB PRE FA FB RA RB X1 X2A X2B VCN VDD VSS ta_steer
XRAMP RA RB VTH VDD VSS ta_ramp
XCOMPA RA VTH FA VBC VDD VSS ta_comp
XCOMPB RB VTH FB VBC VDD VSS ta_comp

* ESTIMATED WIRE LOADS
* Estimated from the wire lengths expected in the drawn core at about 0.1 fF/um. They go
* once the core is drawn and extracted.
XWX1 X1 VSS cparasitic c=25f ; 64 drains across the array
XWX2A X2A VSS cparasitic c=8f ; centre unit to the steering block
XWX2B X2B VSS cparasitic c=8f ; centre unit to the steering block
XWRA RA VSS cparasitic c=15f ; capacitor, cascodes, precharge and comparator
XWRB RB VSS cparasitic c=15f ; capacitor, cascodes, precharge and comparator
XWVTH VTH VSS cparasitic c=20f ; divider to both comparators
XWFA FA VSS cparasitic c=6f ; comparator to the steering gates
XWFB FB VSS cparasitic c=6f ; comparator to the steering gates
XWVCN VCN VSS cparasitic c=20f ; bias line along the seven switches
.ends ta_core
