frame: full-scale input with the edges late, second of two frames
.include $ROOT/benches/core_fixture.spice
.options method=gear reltol=1e-4


* A leads by 200 ps, centred on 12 ns, the late end of the edge window
VINA ina_src 0 PULSE(0 {vdd} 11.885n 30p 30p 20n 50n)
VINB inb_src 0 PULSE(0 {vdd} 12.085n 30p 30p 20n 50n)
VPRE pre_src 0 PULSE({vdd} 0 5.985n 30p 30p 43.97n 50n)

.control
save v(fa) v(fb) v(pre)
tran 20p 110n
* The sequencer needs 6 ns after the trailing comparator for its synchroniser,
* the register at cycle 24 and the end of the frame, so that is counted in.
meas tran tpre when v(pre)=0.66 rise=1 td=45n
meas tran tfb when v(fb)=0.66 rise=1 td=57n
let trailing_ns = (tfb - tpre) * 1e9
let conversion_ns = trailing_ns + 6
print trailing_ns conversion_ns
.endc
.end
