IB2 units: X2A against X2B at the unit drain target

VDD vdd 0 {vdd}
IREF vdd iref 10u
XBIAS iref vbn vcn vbc vdd 0 ta_bias
XSINK x1 x2a x2b vbn 0 ta_sinks

* UNIT DRAINS AT THE TARGET
* The bias sets the target on its own replica node, which a follower copies to
* every drain.
ETARGET target 0 xbias.ydrain 0 1
VX1 target x1 0
VX2A target x2a 0
VX2B target x2b 0

.control
op
let tramp = 23e-9 ; slow ramp to the threshold at 1.2 V
let target_v = v(target)
let ib2_a = i(vx2a)
let ib2_b = i(vx2b)
let ib1 = i(vx1)
let mismatch_pct = (ib2_a - ib2_b) / ((ib2_a + ib2_b) / 2) * 100
let units_ps = tramp * mismatch_pct / 100 / 64 * 1e12
print target_v ib2_a ib2_b ib1 mismatch_pct units_ps
.endc
.end
