memory: 100 ps after a zero input and after a full-scale input
.include $ROOT/benches/core_fixture.spice
.options method=gear reltol=1e-4


* inputs of 0, 100, 200 and 100 ps, A leading, centred on 10 ns into each frame
VINA ina_src 0 PWL(0 0 9.985n 0 10.015n {vdd} 30n {vdd} 30.03n 0
+ 59.935n 0 59.965n {vdd} 80n {vdd} 80.03n 0
+ 109.885n 0 109.915n {vdd} 130n {vdd} 130.03n 0
+ 159.935n 0 159.965n {vdd} 180n {vdd} 180.03n 0)
VINB inb_src 0 PWL(0 0 9.985n 0 10.015n {vdd} 30n {vdd} 30.03n 0
+ 60.035n 0 60.065n {vdd} 80n {vdd} 80.03n 0
+ 110.085n 0 110.115n {vdd} 130n {vdd} 130.03n 0
+ 160.035n 0 160.065n {vdd} 180n {vdd} 180.03n 0)
VPRE pre_src 0 PULSE({vdd} 0 5.985n 30p 30p 43.97n 50n)

.control
save v(fa) v(fb)
tran 20p 200n
meas tran fa_after_zero when v(fa)=0.6 rise=1 td=57n
meas tran fb_after_zero when v(fb)=0.6 rise=1 td=57n
meas tran fa_after_full when v(fa)=0.6 rise=1 td=157n
meas tran fb_after_full when v(fb)=0.6 rise=1 td=157n
let out_after_zero_ns = (fb_after_zero - fa_after_zero) * 1e9
let out_after_full_ns = (fb_after_full - fa_after_full) * 1e9
let memory_pct = abs(out_after_full_ns - out_after_zero_ns) / 12.8 * 100
print out_after_zero_ns out_after_full_ns memory_pct
.endc
.end
