comparators: two ta_comp on one ramp at the slow slope
.options method=gear reltol=1e-4
.param slope={5u / 300f} ; IB2 into the ramp node's 300 fF, in V/s
.param tstart=2n
.param tstop={tstart + vdd / slope}

VDD vdd 0 {vdd}
IREF vdd iref 10u
XBIAS iref vbn vcn vbc vdd 0 ta_bias
VTH vth 0 {2 * vdd / 3}
VMID mid 0 {vdd / 2}

* RAMP FROM THE PRECHARGE LEVEL
VRAMP ramp 0 PWL(0 {vdd} {tstart} {vdd} {tstop} 0)

XCOMPA ramp vth fa vbc vdd 0 ta_comp
XCOMPB ramp vth fb vbc vdd 0 ta_comp

* LOADS OF THE CORE
XLA fa 0 cparasitic c=16f
XLB fb 0 cparasitic c=16f

.control
save v(ramp) v(vth) v(mid) v(fa) v(fb)
tran 5p 35n
meas tran cross when v(ramp)=v(vth) fall=1
meas tran fire_a when v(fa)=v(mid) rise=1 td=2n
meas tran fire_b when v(fb)=v(mid) rise=1 td=2n
let delay_ns = (fire_a - cross) * 1e9
let comp_ps = (fire_b - fire_a) / 64 * 1e12
print delay_ns comp_ps
.endc
.end
