tail: comparator tail against its saturation with both inputs swept together
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
IREF vdd iref 10u
XBIAS iref vbn vcn vbc vdd 0 ta_bias
VCM cm 0 {vdd}
XCOMP cm cm out vbc vdd 0 ta_comp
XLOAD out 0 cparasitic c=16f

.control
save v(vdd) v(xcomp.tail) @n.xcomp.xm5.nsg13_lv_nmos[vdss] @n.xcomp.xm5.nsg13_lv_nmos[ids]
dc VCM 0.3 1.0 5m

* Vdsat is the PSP operating-point value vdss.
let tail_sat = v(xcomp.tail) - @n.xcomp.xm5.nsg13_lv_nmos[vdss]
let supply = v(vdd)[0]
let at_threshold = supply * 2 / 3
meas dc tail_vds find v(xcomp.tail) at=$&at_threshold
meas dc tail_vdsat find @n.xcomp.xm5.nsg13_lv_nmos[vdss] at=$&at_threshold
meas dc tail_ua find @n.xcomp.xm5.nsg13_lv_nmos[ids] at=$&at_threshold
meas dc tail_high_ua find @n.xcomp.xm5.nsg13_lv_nmos[ids] at=0.9
meas dc cm_saturated when tail_sat=0 rise=1
let tail_sat_mv = (tail_vds - tail_vdsat) * 1000
let tail_ua_threshold = tail_ua * 1e6
let tail_ua_high = tail_high_ua * 1e6
let tail_ratio_pct = tail_ua / tail_high_ua * 100
let cm_saturated_v = cm_saturated
print tail_sat_mv tail_ua_threshold tail_ua_high tail_ratio_pct cm_saturated_v
.endc
.end
