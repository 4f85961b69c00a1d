frame: full-scale input with the edges late, second of two frames
.include $ROOT/cells/ta_core.spice
.options method=gear reltol=1e-4

.subckt drv_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=6u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=9u l=0.13u
.ends drv_inv

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
IREF vdd iref 10u
XBIAS iref vbn vcn vbc vdd 0 ta_bias
XCORE ina inb pre ra rb vth fa fb vbn vcn vbc vdd 0 ta_core
XLA fa 0 cparasitic c=10f
XLB fb 0 cparasitic c=10f

* A leads by 200 ps, centred on 12 ns, the late end of the edge window
VINA ina_src 0 PULSE(0 {vdd} 11.885n 30p 30p 20n 50n)
VINB inb_src 0 PULSE(0 {vdd} 12.085n 30p 30p 20n 50n)
VPRE pre_src 0 PULSE({vdd} 0 5.985n 30p 30p 43.97n 50n)
XINA1 ina_src ina_mid vdrv 0 drv_inv
XINA2 ina_mid ina vdrv 0 drv_inv
XINB1 inb_src inb_mid vdrv 0 drv_inv
XINB2 inb_mid inb vdrv 0 drv_inv
XPRE1 pre_src pre_mid vdrv 0 drv_inv
XPRE2 pre_mid pre vdrv 0 drv_inv

.control
save v(fa) v(fb) v(pre)
tran 20p 100n
* The sequencer needs 6 ns after the trailing comparator for its synchroniser,
* the register at cycle 24 and the end of the frame, so that is counted in.
meas tran tpre when v(pre)=0.66 rise=1 td=45n
meas tran tfb when v(fb)=0.66 rise=1 td=57n
let trailing_ns = (tfb - tpre) * 1e9
let conversion_ns = trailing_ns + 6
print trailing_ns conversion_ns
.endc
.end
