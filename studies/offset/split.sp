IB1 split: A against B with both ramp branches on, as in the shared phase

VDD vdd 0 {vdd}
IREF vdd iref 10u
XBIAS iref vbn vcn vbc vdd 0 ta_bias
XSINK x1 x2a x2b vbn 0 ta_sinks
XSW ga1 gb1 gd1 ga2 na2 gb2 nb2 pren ra rb x1 x2a x2b vcn vdd 0 ta_switch

* GATING IN THE SHARED PHASE
* IB2 goes to its dumps, so that the ramp nodes carry IB1 alone.
VGA1 ga1 0 {vdd}
VGB1 gb1 0 {vdd}
VGD1 gd1 0 0
VGA2 ga2 0 0
VGB2 gb2 0 0
VNA2 na2 0 {vdd}
VNB2 nb2 0 {vdd}
VPREN pren 0 {vdd}

* RAMP NODES AT THE PRECHARGE LEVEL
VRA ra 0 {vdd}
VRB rb 0 {vdd}

.control
op
let ib1_a = -i(vra)
let ib1_b = -i(vrb)
let ya_v = v(xsw.ya)
let yb_v = v(xsw.yb)
let split_pct = (ib1_a - ib1_b) / (ib1_a + ib1_b) * 100
print ya_v yb_v ib1_a ib1_b split_pct
.endc
.end
