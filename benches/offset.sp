offset: zero input, second of two frames
.include $ROOT/benches/core_fixture.spice
.options method=gear reltol=1e-4


* both edges at 10 ns into each frame, precharge for the first 6 ns
VINA ina_src 0 PULSE(0 {vdd} 9.985n 30p 30p 20n 50n)
VINB inb_src 0 PULSE(0 {vdd} 9.985n 30p 30p 20n 50n)
VPRE pre_src 0 PULSE({vdd} 0 5.985n 30p 30p 43.97n 50n)

.control
save v(fa) v(fb)
tran 20p 100n
meas tran tfa when v(fa)=0.6 rise=1 td=57n
meas tran tfb when v(fb)=0.6 rise=1 td=57n
let offset_ps = (tfb - tfa) / 64 * 1e12
print offset_ps
.endc
.end
