.subckt ta_rampcore RA RB VTH FA FB PREN GA1 GB1 GD1 GA2 NA2 GB2 NB2 VBN VCN VBC VDD VSS
XSINK X1 X2A X2B VBN VSS ta_sinks
XSW GA1 GB1 GD1 GA2 NA2 GB2 NB2 PREN RA RB X1 X2A X2B VCN VDD VSS ta_switch
XRAMP RA RB VTH VDD VSS ta_ramp
XCOMPA RA VTH FA VBC VDD VSS ta_comp
XCOMPB RB VTH FB VBC VDD VSS ta_comp
.ends ta_rampcore
