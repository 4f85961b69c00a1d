steering: A against B turn-on at the IB1 switch gates, inputs together
.options method=gear reltol=1e-4

.subckt drv_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=6u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=9u l=0.13u
.ends drv_inv

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VMID mid 0 {vdd / 2}
IREF vdd iref 10u
XBIAS iref vbn vcn vbc vdd 0 ta_bias

* BLOCKS
XSTEER ina inb pre 0 0 pren ga1 gb1 gd1 ga2 na2 gb2 nb2 vdd 0 ta_steer
XSW ga1 gb1 gd1 ga2 na2 gb2 nb2 pren ra rb x1 x2a x2b vcn vdd 0 ta_switch
XSINK x1s x2a x2b vbn 0 ta_sinks
VX1 x1 x1s 0

* RAMP NODES
* Held at the precharge level, so that the charge each node takes can be read
* from its source.
VRA ra 0 {vdd}
VRB rb 0 {vdd}

* WIRE LOADS OF THE CORE
XWX1 x1 0 cparasitic c=25f
XWX2A x2a 0 cparasitic c=8f
XWX2B x2b 0 cparasitic c=8f
XWVCN vcn 0 cparasitic c=20f
XWGA1 ga1 0 cparasitic c=5f
XWGB1 gb1 0 cparasitic c=5f
XWGD1 gd1 0 cparasitic c=5f
XWPREN pren 0 cparasitic c=5f

* INPUT DRIVERS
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
save v(mid) v(ina) v(inb) v(ga1) v(gb1) v(ga2) v(gb2) i(vra) i(vrb) i(vx1)
tran 1p 12.5n

* EDGES AT HALF SUPPLY
meas tran pin_a when v(ina)=v(mid) rise=1 td=9n
meas tran pin_b when v(inb)=v(mid) rise=1 td=9n
meas tran on_a when v(ga1)=v(mid) rise=1 td=9n
meas tran on_b when v(gb1)=v(mid) rise=1 td=9n
meas tran off_a when v(ga1)=v(mid) fall=1 td=9n
meas tran off_b when v(gb1)=v(mid) fall=1 td=9n
meas tran slow_a when v(ga2)=v(mid) rise=1 td=9n
meas tran slow_b when v(gb2)=v(mid) rise=1 td=9n

* CHARGE INTO EACH NODE
* The window runs past the switch to IB2, whose own charge from its switching
* edge on is taken out so that the X2A and X2B mismatch stays in its own term.
meas tran ib1 avg i(vx1) from=9n to=9.8n
meas tran q_a integ i(vra) from=9.8n to=12.5n
meas tran q_b integ i(vrb) from=9.8n to=12.5n
meas tran ib2_a avg i(vra) from=12n to=12.5n
meas tran ib2_b avg i(vrb) from=12n to=12.5n
let charge_a = ib2_a * (12.5e-9 - slow_a) - q_a
let charge_b = ib2_b * (12.5e-9 - slow_b) - q_b

let pins_ps = (pin_b - pin_a) * 1e12
let steer_ps = (on_b - on_a) * 1e12
let steer_off_ps = (off_a - off_b) * 1e12
let shared_ps = (off_a - on_a) * 1e12
let charge_ps = (charge_a - charge_b) / ib1 * 1e12
print pins_ps steer_ps steer_off_ps shared_ps charge_ps
.endc
.end
