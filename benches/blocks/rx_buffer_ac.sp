rx_buffer gain, bandwidth, headroom, gate short and start-up with its real load
.param wire_scale=1

* SUPPLY AND SOURCE
Vdd vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vcal cal_en 0 0
Vsource_p src_p 0 dc 0 ac 0.5
Vsource_n src_n 0 dc 0 ac -0.5
Rdrive_p src_p couple_p {50*res_spread}
Rdrive_n src_n couple_n {50*res_spread}
Ccouple_p couple_p pad_p {10n*cap_spread}
Ccouple_n couple_n pad_n {10n*cap_spread}

* PADS TO GATES
Xterm pad_p pad_n vcm vdd 0 rx_term
Xgate_p1 pad_p gate_p1 rx_route scale={wire_scale}
Xgate_p2 gate_p1 gate_p rx_route scale={wire_scale}
Xgate_n1 pad_n gate_n1 rx_route scale={wire_scale}
Xgate_n2 gate_n1 gate_n rx_route scale={wire_scale}
Xbuffer gate_p gate_n out_p out_n cal_en vdd_buffer 0 rx_buffer

* ROUTE TO FOUR SAMPLER GATES
* The samplers stand in as their 16-fin gate capacitance of 0.93 fF each, because the operating
* point of their trim network starts singular.
Xout_p1 out_p out_p1 rx_route scale={wire_scale}
Xout_p2 out_p1 out_p2 rx_route scale={wire_scale}
Xout_p3 out_p2 far_p rx_route scale={wire_scale}
Xout_n1 out_n out_n1 rx_route scale={wire_scale}
Xout_n2 out_n1 out_n2 rx_route scale={wire_scale}
Xout_n3 out_n2 far_n rx_route scale={wire_scale}
Csamplers_p far_p 0 {3.7f*cap_spread}
Csamplers_n far_n 0 {3.7f*cap_spread}

* SUPPLY RAMP FOR THE START-UP
* A second buffer with its own termination comes up from a 1 us supply ramp. It sits at 0 V
* through the operating point and the AC runs, so it loads nothing that they measure.
Vramp ramp 0 pwl(0 0 1u {vdd})
Vramp_buffer ramp ramp_buffer 0
Vramp_cal ramp_cal 0 0
Xramp_term ramp_pad_p ramp_pad_n ramp_vcm ramp 0 rx_term
Xramp_buffer ramp_pad_p ramp_pad_n ramp_out_p ramp_out_n ramp_cal ramp_buffer 0 rx_buffer
Cramp_p ramp_out_p 0 {3.7f*cap_spread}
Cramp_n ramp_out_n 0 {3.7f*cap_spread}

* Gear integration and a 1 ns step limit, because the ramp stalled on its pads at ff_cold
.option method=gear

.control
* OPERATING POINT AND HEADROOM
op
let power_mw = -i(Vbuffer) * v(vdd) * 1e3
let tail_ma = @n.xbuffer.ntail[ids] * 1e3
let bias_ma = -i(Vbuffer) * 1e3 - tail_ma
let output_cm_v = v(out_p)
let input_cm_v = v(gate_p)
let pair_margin = v(out_n) - v(xbuffer.tail) - @n.xbuffer.npair_p[vdssat]
let tail_margin = v(xbuffer.tail) - @n.xbuffer.ntail[vdssat]
let swing_max_v = 4 * (v(vdd) - v(out_p))
let supply = v(vdd)
set supply_value = $&supply
echo "buffer_power_mw = $&power_mw"
echo "tail_ma = $&tail_ma"
echo "bias_ma = $&bias_ma"
echo "output_cm_v = $&output_cm_v"
echo "input_cm_v = $&input_cm_v"
echo "pair_saturation_margin_v = $&pair_margin"
echo "tail_saturation_margin_v = $&tail_margin"
echo "full_switch_swing_vppd = $&swing_max_v"

* GAIN AND BANDWIDTH FROM THE GATES
ac dec 40 1e7 1e11
let transfer = mag(v(far_p) - v(far_n)) / mag(v(gate_p) - v(gate_n))
meas ac gain_100mhz find transfer at=1e8
let corner_gain = gain_100mhz / sqrt(2)
meas ac bandwidth_hz when transfer=corner_gain fall=1
let bandwidth_ghz = bandwidth_hz / 1e9
echo "gain = $&gain_100mhz"
echo "bandwidth_ghz = $&bandwidth_ghz"
let gates_open = mag(v(gate_p) - v(gate_n))
meas ac gates_open_1g find gates_open at=1e9
set gates_open_value = $&gates_open_1g

* START-UP
* The ramped buffer's supply current is read at the end against the main buffer's, and the
* supply at which it first reaches 90% of its final value is printed.
tran 1n 1.5u 0 1n
let ramp_ma = i(Vramp_buffer) * 1e3
let main_ma = -i(Vbuffer) * 1e3
meas tran ramp_final_ma find ramp_ma at=1.5u
meas tran main_final_ma find main_ma at=1.5u
let ramp_level = 0.9 * ramp_final_ma
meas tran ramp_time when ramp_ma=ramp_level rise=1
meas tran startup_supply_v find v(ramp) at=ramp_time
let startup_ratio = ramp_final_ma / main_final_ma
echo "startup_current_ratio = $&startup_ratio"

* GATE SHORT
alter Vcal dc = $supply_value
ac dec 40 1e7 1e11
let gates_shorted = mag(v(gate_p) - v(gate_n))
meas ac gates_shorted_1g find gates_shorted at=1e9
let short_ratio = gates_shorted_1g / $gates_open_value
echo "cal_short_ratio = $&short_ratio"
.endc
.end
