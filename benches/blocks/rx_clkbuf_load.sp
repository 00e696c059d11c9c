rx_clkbuf into the sampler clock route

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd_cb vdd_cb 0 {vdd}

* CLOCK FROM THE INTERPOLATOR
* 15 ps edges through 500 ohm stand in for the rx_pi output stage
Vclk clk_src 0 pulse(0 {vdd} 10p 15p 15p 47.5p 125p)
Rclk clk_src pi_out 500

* INTERPOLATOR ROUTE
Xri_1 pi_out ri rx_route scale={0.75*wire_scale*wire_scale_pi}
Xri_2 ri cb_in rx_route scale={0.75*wire_scale*wire_scale_pi}

* CLOCK BUFFER
Xcb cb_in clk vdd_cb vss rx_clkbuf

* SAMPLER CLOCK ROUTE
Xrc_1 clk rc_1 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_2 rc_1 rc_2 rx_route scale={wire_scale*wire_scale_clk/1.2}
Xrc_3 rc_2 sam rx_route scale={wire_scale*wire_scale_clk/1.2}

* Stand-in for the sampler clock pin and the retiming flop clock pins until those blocks exist
Csam sam vss {6f*cap_spread}

* Start from zero with the supply already up, because the cold corners fail the operating point
.tran 1p 400p 0 1p uic

* FIGURES
.control
run
let period = 125p
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8
meas tran in_rise when v(cb_in)=$&half rise=2
meas tran in_fall when v(cb_in)=$&half fall=2
meas tran out_rise when v(sam)=$&half rise=1 td=$&in_rise
meas tran out_fall when v(sam)=$&half fall=1 td=$&in_fall
meas tran rise_time trig v(sam) val=$&low rise=2 targ v(sam) val=$&high rise=2
meas tran fall_time trig v(sam) val=$&high fall=2 targ v(sam) val=$&low fall=2
meas tran current avg i(vdd_cb) from=135p to=385p
let delay_rise_ps = (out_rise - in_rise)*1e12
let delay_fall_ps = (out_fall - in_fall)*1e12
let edge_rise_ps = rise_time*1e12
let edge_fall_ps = fall_time*1e12
let clkbuf_uw = -current*v(vdd)[0]*1e6
print delay_rise_ps delay_fall_ps edge_rise_ps edge_fall_ps clkbuf_uw
.endc
.end
