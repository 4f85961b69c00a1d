offset: zero input, second of two frames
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

* both edges at 10 ns into each frame, precharge for the first 6 ns
VINA ina_src 0 PULSE(0 {vdd} 9.985n 30p 30p 20n 50n)
VINB inb_src 0 PULSE(0 {vdd} 9.985n 30p 30p 20n 50n)
VPRE pre_src 0 PULSE({vdd} 0 5.985n 30p 30p 43.97n 50n)
XINA1 ina_src ina_mid vdrv 0 drv_inv
XINA2 ina_mid ina vdrv 0 drv_inv
XINB1 inb_src inb_mid vdrv 0 drv_inv
XINB2 inb_mid inb vdrv 0 drv_inv
XPRE1 pre_src pre_mid vdrv 0 drv_inv
XPRE2 pre_mid pre vdrv 0 drv_inv

.control
save v(fa) v(fb)
tran 20p 100n
meas tran tfa when v(fa)=0.6 rise=1 td=57n
meas tran tfb when v(fb)=0.6 rise=1 td=57n
let offset_ps = (tfb - tfa) / 64 * 1e12
print offset_ps
.endc
.end
