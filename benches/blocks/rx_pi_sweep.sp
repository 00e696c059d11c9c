rx_pi code sweep through rx_clkbuf to the sampler pins
* A 1 Gohm shunt on every node lets the operating point converge at -40 C.
.option rshunt=1e9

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

* D0 SLICE
Xpi_d0 ck0 ck90 ck180 ck270 sel_e sel_o t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pi_d0 vdd_pi vss rx_pi

* The other three slices load each phase with one mux input each; their gates stand in as 1 fF
Cck0 ck0 vss {1f*cap_spread}
Cck90 ck90 vss {1f*cap_spread}
Cck180 ck180 vss {1f*cap_spread}
Cck270 ck270 vss {1f*cap_spread}

* INTERPOLATOR ROUTE
Xri_1 pi_d0 ri_d0 rx_route scale={0.75*wire_scale*wire_scale_pi}
Xri_2 ri_d0 cb_d0 rx_route scale={0.75*wire_scale*wire_scale_pi}

* CLOCK BUFFER
Xcb_d0 cb_d0 clk_d0 vdd_cb vss rx_clkbuf

* SAMPLER CLOCK ROUTE
Xrc_1 clk_d0 rc_d0_1 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_2 rc_d0_1 rc_d0_2 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_3 rc_d0_2 sam_d0 rx_route scale={wire_scale*wire_scale_clk/1.2}

* Stand-in for the sampler clock pin and the retiming flop clock pins until those blocks exist
Csam_d0 sam_d0 vss {6f*cap_spread}

.tran 1p 520p 0 2p

* SWEEP
* Each delay runs from the third ck0 edge to the first sampler edge at least 40 ps later,
* so every code falls in the same one-period window.
.control
let period = 125p
let delays = vector(64)
let highs = vector(64)
let code = 0
while code < 64
  alterparam code = $&code
  reset
  run
  let half = v(vdd)[0]/2
  meas tran ck_edge when v(ck0)=$&half rise=1 td=200p
  let window = ck_edge + 40p
  meas tran d0_rise when v(sam_d0)=$&half rise=1 td=$&window
  meas tran d0_fall when v(sam_d0)=$&half fall=1 td=$&d0_rise
  let delays[code] = d0_rise - ck_edge
  let highs[code] = d0_fall - d0_rise
  let this = delays[code]
  echo "delay_$&code = $&this"
  let code = code + 1
end

* FIGURES
* Only the offset of the INL line is fitted, because a full turn fixes its slope at 360/64 degrees a code.
let index = vector(64)
let spread = delays - index*period/64
let spread = spread - period*floor((spread - spread[0])/period + 0.5)
let inl = vecmax(abs(spread - mean(spread)))*360/period
let steps = vector(64)
let code = 0
while code < 63
  let steps[code] = period/64 + spread[code + 1] - spread[code]
  let code = code + 1
end
let steps[63] = period/64 + spread[0] - spread[63]
let step_max = vecmax(abs(steps))
let duty = highs/period
let clock_path_ps = delays[0]*1e12
let step_max_ps = step_max*1e12
let inl_deg = inl
let duty_min = vecmin(duty)
let duty_max = vecmax(duty)
print clock_path_ps step_max_ps inl_deg duty_min duty_max
.endc
.end
