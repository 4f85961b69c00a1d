stack: margins of the IB1 ramp stack for 200 ps and 20 ps inputs, A leading
.include $ROOT/benches/core_fixture.spice
.options method=gear reltol=1e-4

* frames of 200, 200 and 20 ps, centred on 10 ns into each frame; the first only settles
VINA ina_src 0 PWL(0 0 9.885n 0 9.915n {vdd} 30n {vdd} 30.03n 0
+ 59.885n 0 59.915n {vdd} 80n {vdd} 80.03n 0
+ 109.975n 0 110.005n {vdd} 130n {vdd} 130.03n 0)
VINB inb_src 0 PWL(0 0 10.085n 0 10.115n {vdd} 30n {vdd} 30.03n 0
+ 60.085n 0 60.115n {vdd} 80n {vdd} 80.03n 0
+ 109.995n 0 110.025n {vdd} 130n {vdd} 130.03n 0)
VPRE pre_src 0 PULSE({vdd} 0 5.985n 30p 30p 43.97n 50n)

.control
* IB1 CASCODES ON X1 AND THE IB2 CASCODE OF NODE A
set cascode_a = n.xcore.xrc.xsw.xba.nsg13_lv_nmos
set cascode_b = n.xcore.xrc.xsw.xbb.nsg13_lv_nmos
set cascode_2a = n.xcore.xrc.xsw.xca2.nsg13_lv_nmos

save v(vdd) v(ra) v(vth) v(xcore.ga1) v(xcore.gb1) v(xcore.gd1)
save v(xcore.xrc.x1) v(xcore.xrc.x2a) v(xcore.xrc.xsw.ya) v(xcore.xrc.xsw.yb)
save @{$cascode_a}[vdss] @{$cascode_b}[vdss] @{$cascode_2a}[vdss]
tran 20p 150n

* SATURATION MARGINS
* Vdsat is the PSP operating-point value vdss. An open branch has its Y node at
* X1 by design, so each margin is taken only while its top switch is closed.
let x1 = v(xcore.xrc.x1)
let ya = v(xcore.xrc.xsw.ya)
let yb = v(xcore.xrc.xsw.yb)
let sat_a = ya - x1 - @{$cascode_a}[vdss]
let sat_b = yb - x1 - @{$cascode_b}[vdss]
let sat_ab = (sat_a + sat_b - abs(sat_a - sat_b)) / 2
let ra_ya = v(ra) - ya
let sat_2a = v(ra) - v(xcore.xrc.x2a) - @{$cascode_2a}[vdss]
meas tran supply find v(vdd) at=1n
let gate_half = supply / 2
let gate_high = supply * 3 / 4

foreach frame 1 2
  if $frame = 1
    set input = 200
  else
    set input = 20
  end
  let start = $frame * 50e-9

* STEERING EVENTS
  meas tran on_b when v(xcore.gb1)=$&gate_half rise=1 td=$&start
  meas tran closed_b when v(xcore.gb1)=$&gate_high rise=1 td=$&start
  meas tran opening_a when v(xcore.ga1)=$&gate_high fall=1 td=$&closed_b
  meas tran opening_b when v(xcore.gb1)=$&gate_high fall=1 td=$&closed_b
  meas tran off_a when v(xcore.ga1)=$&gate_half fall=1 td=$&closed_b
  meas tran off_b when v(xcore.gb1)=$&gate_half fall=1 td=$&closed_b
  meas tran dump when v(xcore.gd1)=$&gate_high rise=1 td=$&off_a
  let lead_end = on_b - 20e-12
  let opening = (opening_a + opening_b - abs(opening_a - opening_b)) / 2

* WORST INSTANT OF EACH PHASE
* The lead phase is worst at its end, where the leading node is lowest. Both
* top switches open before the dump closes, so the hand-over is taken where X1
* is lowest and has no margin of its own.
  foreach index 1 2 3
    if $index = 1
      set phase = lead
      meas tran worst min_at sat_a from=$&lead_end to=$&on_b
    end
    if $index = 2
      set phase = shared
      meas tran worst min_at sat_ab from=$&closed_b to=$&opening
    end
    if $index = 3
      set phase = handover
      meas tran worst min_at x1 from=$&opening to=$&dump
    end
    meas tran x1_worst find x1 at=$&worst
    meas tran ya_worst find ya at=$&worst
    meas tran yb_worst find yb at=$&worst
    let {$phase}_x1_{$input} = x1_worst
    let {$phase}_ya_{$input} = ya_worst
    let {$phase}_yb_{$input} = yb_worst
    let {$phase}_ya_x1_mv_{$input} = (ya_worst - x1_worst) * 1000
    let {$phase}_yb_x1_mv_{$input} = (yb_worst - x1_worst) * 1000
    let {$phase}_ya_yb_mv_{$input} = (ya_worst - yb_worst) * 1000
    print {$phase}_x1_{$input} {$phase}_ya_{$input} {$phase}_yb_{$input}
    print {$phase}_ya_x1_mv_{$input} {$phase}_yb_x1_mv_{$input} {$phase}_ya_yb_mv_{$input}
  end
  meas tran lead_sat min sat_a from=$&lead_end to=$&on_b
  meas tran shared_sat min sat_ab from=$&closed_b to=$&opening
  let lead_sat_mv_{$input} = lead_sat * 1000
  let shared_sat_mv_{$input} = shared_sat * 1000
  let handover_skew_ps_{$input} = (off_a - off_b) * 1e12
  print lead_sat_mv_{$input} shared_sat_mv_{$input} handover_skew_ps_{$input}

* LEADING NODE AT THE THRESHOLD
  meas tran cross when v(ra)=v(vth) fall=1 td=$&dump
  meas tran ra_ya_cross find ra_ya at=$&cross
  meas tran sat_2a_cross find sat_2a at=$&cross
  let cross_ra_ya_mv_{$input} = ra_ya_cross * 1000
  let cross_ib2_sat_mv_{$input} = sat_2a_cross * 1000
  print cross_ra_ya_mv_{$input} cross_ib2_sat_mv_{$input}
end
.endc
.end
