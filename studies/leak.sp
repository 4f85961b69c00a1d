leak: current that holds each idle ramp node at three levels after precharge
.include $ROOT/benches/core_fixture.spice
.options method=gear reltol=1e-4

* Both inputs stay low, so IB1 and IB2 stay on their dumps. Each ramp node is
* held by a source at VDD, then between VDD and VTH, then just above VTH, and
* the current it must give is the droop that the node would have on its own.
VINA ina_src 0 0
VINB inb_src 0 0
VPRE pre_src 0 PWL(0 {vdd} 5.985n {vdd} 6.015n 0)
VRA ra 0 PWL(0 {vdd} 20n {vdd} 20.1n {vdd*5/6} 35n {vdd*5/6} 35.1n {vdd*0.7})
VRB rb 0 PWL(0 {vdd} 20n {vdd} 20.1n {vdd*5/6} 35n {vdd*5/6} 35.1n {vdd*0.7})

.control
save i(vra) i(vrb) v(fa) v(fb)
tran 50p 50n
meas tran a_high avg i(vra) from=18n to=20n
meas tran b_high avg i(vrb) from=18n to=20n
meas tran a_mid avg i(vra) from=33n to=35n
meas tran b_mid avg i(vrb) from=33n to=35n
meas tran a_low avg i(vra) from=48n to=50n
meas tran b_low avg i(vrb) from=48n to=50n
meas tran fa_end find v(fa) at=50n
meas tran fb_end find v(fb) at=50n

* positive when the node would fall
let leak_a_high_na = -a_high * 1e9
let leak_b_high_na = -b_high * 1e9
let leak_a_mid_na = -a_mid * 1e9
let leak_b_mid_na = -b_mid * 1e9
let leak_a_low_na = -a_low * 1e9
let leak_b_low_na = -b_low * 1e9
let leak_diff_high_na = leak_a_high_na - leak_b_high_na
let leak_diff_mid_na = leak_a_mid_na - leak_b_mid_na
let leak_diff_low_na = leak_a_low_na - leak_b_low_na
print leak_a_high_na leak_b_high_na leak_diff_high_na
print leak_a_mid_na leak_b_mid_na leak_diff_mid_na
print leak_a_low_na leak_b_low_na leak_diff_low_na
.endc
.end
