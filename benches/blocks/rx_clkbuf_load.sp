rx_clkbuf into the sampler clock route
* A 1 Gohm shunt on every node gives the flops' storage nodes a DC path.
.option rshunt=1e9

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

* SAMPLER, TRIM AT MID-SCALE, INPUT AT ITS COMMON MODE
Vin_p in_p vss 0.52
Vin_n in_n vss 0.515
Vsign sign vss {vdd}
Xsampler in_p in_n sam vss vss sign vss vss vss vss vss q vdd vss rx_sampler
Nload_n load q vss vss nmos_lvt l=21n nfin=2
Nload_p load q vdd vdd pmos_lvt l=21n nfin=2

* DEMUX CLOCK LOAD, RX_CLKPIN AS IN RX_DEMUX
* Ten flop clock pins on the sampler clock and a divider clock pin behind the 30 um
* route, as rx_demux loads each sampler clock in the lane.
Xpin1 sam vdd vss rx_clkpin
Xpin2 sam vdd vss rx_clkpin
Xpin3 sam vdd vss rx_clkpin
Xpin4 sam vdd vss rx_clkpin
Xpin5 sam vdd vss rx_clkpin
Xpin6 sam vdd vss rx_clkpin
Xpin7 sam vdd vss rx_clkpin
Xpin8 sam vdd vss rx_clkpin
Xpin9 sam vdd vss rx_clkpin
Xpin10 sam vdd vss rx_clkpin
Xdiv_route1 sam div_route1 rx_route scale={wire_scale*wire_scale_clk}
Xdiv_route2 div_route1 div_route2 rx_route scale={wire_scale*wire_scale_clk}
Xdiv_route3 div_route2 div_route3 rx_route scale={wire_scale*wire_scale_clk}
Xdiv_pin div_route3 vdd vss rx_clkpin
Cdiv_route1 div_route1 vss {0.15f*cap_spread}
Cdiv_route2 div_route2 vss {0.15f*cap_spread}
Cdiv_route3 div_route3 vss {0.15f*cap_spread}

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
meas tran rise_time trig v(sam) val=$&low rise=1 td=$&in_rise targ v(sam) val=$&high rise=1 td=$&in_rise
meas tran fall_time trig v(sam) val=$&high fall=1 td=$&in_fall targ v(sam) val=$&low fall=1 td=$&in_fall
let lowest = v(vdd)[0]*0.1
let highest = v(vdd)[0]*0.9
meas tran rise_wide trig v(sam) val=$&lowest rise=1 td=$&in_rise targ v(sam) val=$&highest rise=1 td=$&in_rise
meas tran fall_wide trig v(sam) val=$&highest fall=1 td=$&in_fall targ v(sam) val=$&lowest fall=1 td=$&in_fall
meas tran current avg i(vdd_cb) from=135p to=385p
let delay_rise_ps = (out_rise - in_rise)*1e12
let delay_fall_ps = (out_fall - in_fall)*1e12
let edge_rise_ps = rise_time*1e12
let edge_fall_ps = fall_time*1e12
let edge_rise_10_90_ps = rise_wide*1e12
let edge_fall_10_90_ps = fall_wide*1e12
let clkbuf_uw = -current*v(vdd)[0]*1e6
print delay_rise_ps delay_fall_ps edge_rise_ps edge_fall_ps edge_rise_10_90_ps edge_fall_10_90_ps clkbuf_uw
.endc
.end
