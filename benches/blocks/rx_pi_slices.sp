rx_pi four slices at one code: spacing, duty, edges and power

* CODE MAPPING
.param code=0
.func quadrant_odd(c) {floor(c/16) - 2*floor(c/32)}
.func odd_units(c) {abs(16*quadrant_odd(c) - (c - 16*floor(c/16)))}
.func unit_level(c, i) {vdd*min(max(odd_units(c) - i, 0), 1)}
.func sel_e_level(c) {vdd*(floor((c + 16)/32) - 2*floor((c + 16)/64))}
.func sel_o_level(c) {vdd*floor(c/32)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_pi vdd_pi 0 {vdd}
Vdd_cb vdd_cb 0 {vdd}

* BENCH PHASES
Vck0 ck0_src 0 pulse(0 {vdd} 10p 20p 20p 42.5p 125p)
Vck90 ck90_src 0 pulse(0 {vdd} 41.25p 20p 20p 42.5p 125p)
Vck180 ck180_src 0 pulse(0 {vdd} 72.5p 20p 20p 42.5p 125p)
Vck270 ck270_src 0 pulse(0 {vdd} 103.75p 20p 20p 42.5p 125p)
Rck0 ck0_src ck0 100
Rck90 ck90_src ck90 100
Rck180 ck180_src ck180 100
Rck270 ck270_src ck270 100

* CODE WIRES
Vsel_e sel_e_src 0 {sel_e_level(code)}
Vsel_o sel_o_src 0 {sel_o_level(code)}
Rsel_e sel_e_src sel_e 1k
Rsel_o sel_o_src sel_o 1k
Vt0 t0_src 0 {unit_level(code, 0)}
Vt1 t1_src 0 {unit_level(code, 1)}
Vt2 t2_src 0 {unit_level(code, 2)}
Vt3 t3_src 0 {unit_level(code, 3)}
Vt4 t4_src 0 {unit_level(code, 4)}
Vt5 t5_src 0 {unit_level(code, 5)}
Vt6 t6_src 0 {unit_level(code, 6)}
Vt7 t7_src 0 {unit_level(code, 7)}
Vt8 t8_src 0 {unit_level(code, 8)}
Vt9 t9_src 0 {unit_level(code, 9)}
Vt10 t10_src 0 {unit_level(code, 10)}
Vt11 t11_src 0 {unit_level(code, 11)}
Vt12 t12_src 0 {unit_level(code, 12)}
Vt13 t13_src 0 {unit_level(code, 13)}
Vt14 t14_src 0 {unit_level(code, 14)}
Vt15 t15_src 0 {unit_level(code, 15)}
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k
Rt6 t6_src t6 1k
Rt7 t7_src t7 1k
Rt8 t8_src t8 1k
Rt9 t9_src t9 1k
Rt10 t10_src t10 1k
Rt11 t11_src t11 1k
Rt12 t12_src t12 1k
Rt13 t13_src t13 1k
Rt14 t14_src t14 1k
Rt15 t15_src t15 1k

* FOUR SLICES
Xpi_d0 ck0 ck90 ck180 ck270 sel_e sel_o t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pi_d0 vdd_pi vss rx_pi
Xpi_e90 ck90 ck180 ck270 ck0 sel_e sel_o t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pi_e90 vdd vss rx_pi
Xpi_d180 ck180 ck270 ck0 ck90 sel_e sel_o t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pi_d180 vdd vss rx_pi
Xpi_e270 ck270 ck0 ck90 ck180 sel_e sel_o t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pi_e270 vdd vss rx_pi

* INTERPOLATOR ROUTES
Xri_d0_1 pi_d0 ri_d0 rx_route scale={0.75*wire_scale*wire_scale_pi}
Xri_d0_2 ri_d0 cb_d0 rx_route scale={0.75*wire_scale*wire_scale_pi}
Xri_e90_1 pi_e90 ri_e90 rx_route scale={0.75*wire_scale*wire_scale_pi}
Xri_e90_2 ri_e90 cb_e90 rx_route scale={0.75*wire_scale*wire_scale_pi}
Xri_d180_1 pi_d180 ri_d180 rx_route scale={0.75*wire_scale*wire_scale_pi}
Xri_d180_2 ri_d180 cb_d180 rx_route scale={0.75*wire_scale*wire_scale_pi}
Xri_e270_1 pi_e270 ri_e270 rx_route scale={0.75*wire_scale*wire_scale_pi}
Xri_e270_2 ri_e270 cb_e270 rx_route scale={0.75*wire_scale*wire_scale_pi}

* CLOCK BUFFERS
Xcb_d0 cb_d0 clk_d0 vdd_cb vss rx_clkbuf
Xcb_e90 cb_e90 clk_e90 vdd vss rx_clkbuf
Xcb_d180 cb_d180 clk_d180 vdd vss rx_clkbuf
Xcb_e270 cb_e270 clk_e270 vdd vss rx_clkbuf

* SAMPLER CLOCK ROUTES
Xrc_d0_1 clk_d0 rc_d0_1 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_d0_2 rc_d0_1 rc_d0_2 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_d0_3 rc_d0_2 sam_d0 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_e90_1 clk_e90 rc_e90_1 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_e90_2 rc_e90_1 rc_e90_2 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_e90_3 rc_e90_2 sam_e90 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_d180_1 clk_d180 rc_d180_1 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_d180_2 rc_d180_1 rc_d180_2 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_d180_3 rc_d180_2 sam_d180 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_e270_1 clk_e270 rc_e270_1 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_e270_2 rc_e270_1 rc_e270_2 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_e270_3 rc_e270_2 sam_e270 rx_route scale={wire_scale*wire_scale_clk/1.2}

* Stand-in for the sampler clock pin and the retiming flop clock pins until those blocks exist
Csam_d0 sam_d0 vss {6f*cap_spread}
Csam_e90 sam_e90 vss {6f*cap_spread}
Csam_d180 sam_d180 vss {6f*cap_spread}
Csam_e270 sam_e270 vss {6f*cap_spread}

.tran 1p 580p 0 2p

* FIGURES
.control
let period = 125p
let errors = vector(3)
let codes = vector(3)
let codes[1] = 21
let codes[2] = 42
let index = 0
while index < 3
  let code = codes[index]
  alterparam code = $&code
  reset
  run
  let half = v(vdd)[0]/2
  let low = v(vdd)[0]*0.2
  let high = v(vdd)[0]*0.8
  meas tran ck_edge when v(ck0)=$&half rise=1 td=200p
  let window = ck_edge + 40p
  meas tran d0_rise when v(sam_d0)=$&half rise=1 td=$&window
  meas tran e90_rise when v(sam_e90)=$&half rise=1 td=$&d0_rise
  meas tran d180_rise when v(sam_d180)=$&half rise=1 td=$&d0_rise
  meas tran e270_rise when v(sam_e270)=$&half rise=1 td=$&d0_rise
  let after = d0_rise + 10p
  meas tran d0_next when v(sam_d0)=$&half rise=1 td=$&after
  meas tran d0_fall when v(sam_d0)=$&half fall=1 td=$&d0_rise
  let before = d0_rise - 30p
  meas tran rise_time trig v(sam_d0) val=$&low rise=1 td=$&before targ v(sam_d0) val=$&high rise=1 td=$&before
  meas tran fall_time trig v(sam_d0) val=$&high fall=1 td=$&d0_rise targ v(sam_d0) val=$&low fall=1 td=$&d0_rise
  meas tran pi_current avg i(vdd_pi) from=270p to=520p
  meas tran cb_current avg i(vdd_cb) from=270p to=520p
  let gaps = vector(4)
  let gaps[0] = e90_rise - d0_rise
  let gaps[1] = d180_rise - e90_rise
  let gaps[2] = e270_rise - d180_rise
  let gaps[3] = d0_next - e270_rise
  let errors[index] = vecmax(abs(gaps - period/4))*1e12
  let gap_d0_e90 = gaps[0]*1e12
  let gap_e90_d180 = gaps[1]*1e12
  let gap_d180_e270 = gaps[2]*1e12
  let gap_e270_d0 = gaps[3]*1e12
  let duty = (d0_fall - d0_rise)/period
  let edge_rise_ps = rise_time*1e12
  let edge_fall_ps = fall_time*1e12
  let pi_uw = -pi_current*v(vdd)[0]*1e6
  let clkbuf_uw = -cb_current*v(vdd)[0]*1e6
  let clock_path_ps = (d0_rise - ck_edge)*1e12
  echo "clock_path_ps_c$&code = $&clock_path_ps"
  echo "gap_d0_e90_c$&code = $&gap_d0_e90"
  echo "gap_e90_d180_c$&code = $&gap_e90_d180"
  echo "gap_d180_e270_c$&code = $&gap_d180_e270"
  echo "gap_e270_d0_c$&code = $&gap_e270_d0"
  echo "duty_c$&code = $&duty"
  echo "edge_rise_ps_c$&code = $&edge_rise_ps"
  echo "edge_fall_ps_c$&code = $&edge_fall_ps"
  echo "pi_uw_c$&code = $&pi_uw"
  echo "clkbuf_uw_c$&code = $&clkbuf_uw"
  let index = index + 1
end
let spacing_error_ps = vecmax(errors)
print spacing_error_ps
.endc
.end
