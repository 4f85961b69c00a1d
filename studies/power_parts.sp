power of the analog part split by supply, 80 ps frames at 20 MS/s
.include $ROOT/cells/putax.spice
.options method=gear reltol=1e-4

* SUPPLIES
* Each part of the IP has a source of its own. The sink units have no supply
* pin, so their current is read in series with X1, X2A and X2B and reaches VDD
* through the switch block (precharge and dumps).
VSW vsw 0 {vdd}
VBIAS vbias 0 {vdd}
VREF vref 0 {vdd}
VCMP vcmp 0 {vdd}
VDIV vdiv 0 {vdd}
VLOG vlog 0 {vdd}
VOUT vout 0 {vdd}
VDRV vdrv 0 {vdd} ; bench drivers and loads, not counted
IREF vref iref 10u

* BIAS
XBIAS iref vbn vcn vbc vbias 0 ta_bias

* RAMP CORE BY PARTS
XSINK x1s x2as x2bs vbn 0 ta_sinks
VMX1 x1 x1s 0
VMX2A x2a x2as 0
VMX2B x2b x2bs 0
XSW ga1 gb1 gd1 ga2 na2 gb2 nb2 pren ra rb x1 x2a x2b vcn vsw 0 ta_switch
XRAMP ra rb vth vdiv 0 ta_ramp
XCOMPA ra vth fa vbc vcmp 0 ta_comp
XCOMPB rb vth fb vbc vcmp 0 ta_comp

* GATING LOGIC
XSTEER ina inb prei fa fb pren ga1 gb1 gd1 ga2 na2 gb2 nb2 vlog 0 ta_steer

* ARBITER AND OUTPUT BUFFERS
XARB fa fb wini winb vout 0 ta_arbiter
XBPRE pre prei vout 0 ta_buf
XBTA fa touta vout 0 ta_buf
XBTB fb toutb vout 0 ta_buf
XBWIN wini wina vout 0 ta_buf
XBWINB winb winbo vout 0 ta_buf

* WIRE LOADS OF TA_CORE AND PUTAX
XWFA fa 0 cparasitic c=6f
XWFB fb 0 cparasitic c=6f
XWGA1 ga1 0 cparasitic c=5f
XWGB1 gb1 0 cparasitic c=5f
XWGD1 gd1 0 cparasitic c=5f
XWPREN pren 0 cparasitic c=5f
XWPRE prei 0 cparasitic c=30f
XWTA touta 0 cparasitic c=10f
XWTB toutb 0 cparasitic c=10f
XWWIN wina 0 cparasitic c=10f

* BENCH DRIVERS AND LOADS
XDRA ina_src ina vdrv 0 ta_buf
XDRB inb_src inb vdrv 0 ta_buf
XDRP pre_src pre vdrv 0 ta_buf
XLTA touta touta_l vdrv 0 ta_buf
XLTB toutb toutb_l vdrv 0 ta_buf
XLWA wina wina_l vdrv 0 ta_buf

* A leads by 80 ps around 10 ns, inputs fall in the next precharge
VINA ina_src 0 PULSE(0 {vdd} 9.945n 30p 30p 40n 50n)
VINB inb_src 0 PULSE(0 {vdd} 10.025n 30p 30p 40n 50n)
VPRE pre_src 0 PULSE({vdd} 0 5.985n 30p 30p 43.97n 50n)

.control
save v(vsw) i(vsw) i(vbias) i(vref) i(vcmp) i(vdiv) i(vlog) i(vout) i(vmx1) i(vmx2a) i(vmx2b) v(fa) v(fb)
tran 20p 200n

* The first frame settles and is left out, as in the power bench.
meas tran vdd_level avg v(vsw) from=50n to=200n
meas tran i_sw avg i(vsw) from=50n to=200n
meas tran i_bias avg i(vbias) from=50n to=200n
meas tran i_ref avg i(vref) from=50n to=200n
meas tran i_cmp avg i(vcmp) from=50n to=200n
meas tran i_div avg i(vdiv) from=50n to=200n
meas tran i_log avg i(vlog) from=50n to=200n
meas tran i_out avg i(vout) from=50n to=200n
meas tran i_ib1 avg i(vmx1) from=50n to=200n
meas tran i_ib2a avg i(vmx2a) from=50n to=200n
meas tran i_ib2b avg i(vmx2b) from=50n to=200n
meas tran tfa when v(fa)=0.6 rise=1 td=100n
meas tran tfb when v(fb)=0.6 rise=1 td=100n

* Supply currents are negative while a source delivers power.
let p_sw_uw = -i_sw * vdd_level * 1e6
let p_bias_uw = -i_bias * vdd_level * 1e6
let p_ref_uw = -i_ref * vdd_level * 1e6
let p_comp_uw = -i_cmp * vdd_level * 1e6
let p_div_uw = -i_div * vdd_level * 1e6
let p_logic_uw = -i_log * vdd_level * 1e6
let p_out_uw = -i_out * vdd_level * 1e6
let p_ib1_uw = i_ib1 * vdd_level * 1e6
let p_ib2_uw = (i_ib2a + i_ib2b) * vdd_level * 1e6
let unit_ua = (i_ib1 + i_ib2a + i_ib2b) / 66 * 1e6
let p_total_uw = p_sw_uw + p_bias_uw + p_ref_uw + p_comp_uw + p_div_uw + p_logic_uw + p_out_uw
let output_ns = (tfb - tfa) * 1e9
print p_sw_uw p_ib1_uw p_ib2_uw unit_ua p_bias_uw p_ref_uw p_comp_uw p_div_uw p_logic_uw p_out_uw p_total_uw output_ns
.endc
.end
