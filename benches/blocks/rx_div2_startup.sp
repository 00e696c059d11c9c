rx_div2 start-up from the operating point

* SUPPLIES
Vdiv vdd_div 0 {vdd}
Vbench vdd 0 {vdd}
Vss vss 0 0

* E90 CLOCK
Vck ck_src 0 pulse({vdd} 0 92.5p 15p 15p 47.5p 125p)
Rck ck_src ck_gate {100*res_spread}
Nck_p ck_e90 ck_gate vdd vdd pmos_lvt l=21n nfin=8
Nck_n ck_e90 ck_gate vss vss nmos_lvt l=21n nfin=8
Cck ck_e90 vss {6f*cap_spread}

* DIVIDERS AS IN RX_DEMUX
Xroute_1 ck_e90 route_1 rx_route scale={wire_scale*wire_scale_clk}
Xroute_2 route_1 route_2 rx_route scale={wire_scale*wire_scale_clk}
Xroute_3 route_2 ck_div rx_route scale={wire_scale*wire_scale_clk}
Xdiv_half ck_div half half_b vdd_div vss rx_div2
Xdiv_quarter half quarter clk_beat vdd_div vss rx_div2
Chalf_b half_b vss {0.15f*cap_spread}

* SIXTEEN CAPTURE CLOCK PINS
Ncapture_p capture_pin quarter vdd vdd pmos_lvt l=21n nfin=32
Ncapture_n capture_pin quarter vss vss nmos_lvt l=21n nfin=32
Ccapture_pin capture_pin vss {2.4f*cap_spread}

* CLK_BEAT ROUTE AND LOGIC INPUT
Xbeat_1 clk_beat beat_1 rx_route scale={wire_scale}
Xbeat_2 beat_1 beat_2 rx_route scale={wire_scale}
Xbeat_3 beat_2 beat_3 rx_route scale={wire_scale}
Xbeat_4 beat_3 beat_4 rx_route scale={wire_scale}
Xbeat_5 beat_4 clk_beat_far rx_route scale={wire_scale}
Nlogic_p logic_pin clk_beat_far vdd vdd pmos_lvt l=21n nfin=2
Nlogic_n logic_pin clk_beat_far vss vss nmos_lvt l=21n nfin=2

.option rshunt=1e9
.tran 0.5p 2n
.meas tran half_s_at_op find v(xdiv_half.s) at=0
.meas tran quarter_s_at_op find v(xdiv_quarter.s) at=0
.meas tran half_first_edge when v(half)={vdd/2} cross=1
.meas tran quarter_first_edge when v(quarter)={vdd/2} cross=1
.meas tran half_period trig v(half) val={vdd/2} rise=2 targ v(half) val={vdd/2} rise=3
.meas tran quarter_period trig v(quarter) val={vdd/2} rise=2 targ v(quarter) val={vdd/2} rise=3
.meas tran beat_high trig v(clk_beat) val={vdd/2} rise=2 targ v(clk_beat) val={vdd/2} fall=3
.meas tran divider_current avg i(vdiv) from=0.5n to=1.5n
.end
