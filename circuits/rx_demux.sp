.subckt rx_demux q_d0 q_e90 q_d180 q_e270 ck_d0 ck_e90 ck_d180 ck_e270 data0 data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_beat vdd vss

* D0 STREAM
Xshift_d0_1 q_d0 ck_e270 d0_1 vdd vss rx_dff
Xshift_d0_2 d0_1 ck_e270 d0_2 vdd vss rx_dff
Xshift_d0_3 d0_2 ck_e270 d0_3 vdd vss rx_dff
Xshift_d0_4 d0_3 ck_e270 d0_4 vdd vss rx_dff
Xshift_d0_5 d0_4 ck_e270 d0_5 vdd vss rx_dff

* E90 STREAM
Xshift_e90_1 q_e90 ck_d0 e90_1 vdd vss rx_dff
Xshift_e90_2 e90_1 ck_d0 e90_2 vdd vss rx_dff
Xshift_e90_3 e90_2 ck_d0 e90_3 vdd vss rx_dff
Xshift_e90_4 e90_3 ck_d0 e90_4 vdd vss rx_dff
Xshift_e90_5 e90_4 ck_d0 e90_5 vdd vss rx_dff

* D180 STREAM
Xsync_d180_a q_d180 ck_e90 d180_a vdd vss rx_dff
Xsync_d180_b d180_a ck_d0 d180_b vdd vss rx_dff
Xshift_d180_1 d180_b ck_e270 d180_1 vdd vss rx_dff
Xshift_d180_2 d180_1 ck_e270 d180_2 vdd vss rx_dff
Xshift_d180_3 d180_2 ck_e270 d180_3 vdd vss rx_dff
Xshift_d180_4 d180_3 ck_e270 d180_4 vdd vss rx_dff

* E270 STREAM
Xsync_e270_a q_e270 ck_d180 e270_a vdd vss rx_dff
Xsync_e270_b e270_a ck_e90 e270_b vdd vss rx_dff
Xshift_e270_1 e270_b ck_d0 e270_1 vdd vss rx_dff
Xshift_e270_2 e270_1 ck_d0 e270_2 vdd vss rx_dff
Xshift_e270_3 e270_2 ck_d0 e270_3 vdd vss rx_dff
Xshift_e270_4 e270_3 ck_d0 e270_4 vdd vss rx_dff

* DIVIDERS ON E90
* The D0/4 instant comes from E90, so it lands inside the data window of both the D0 and
* the E270 stages, with room on each side.
Xroute_e90_1 ck_e90 route_e90_1 rx_route scale={wire_scale*wire_scale_clk}
Xroute_e90_2 route_e90_1 route_e90_2 rx_route scale={wire_scale*wire_scale_clk}
Xroute_e90_3 route_e90_2 route_e90_3 rx_route scale={wire_scale*wire_scale_clk}
Xdiv_half route_e90_3 half half_b vdd vss rx_div2
Xdiv_quarter half quarter clk_beat vdd vss rx_div2

* PARALLEL CAPTURE ON THE INVERTED BEAT CLOCK
* Taps sit only on D0 and E270 stages, because the D0/4 edge lands inside the data
* window of both. The D180 and E270 streams run one period behind the D0 and E90
* streams, so a beat starts on a D180 decision.
Xcapture_data0 d180_4 quarter data0 vdd vss rx_dff
Xcapture_data1 d0_5 quarter data1 vdd vss rx_dff
Xcapture_data2 d180_3 quarter data2 vdd vss rx_dff
Xcapture_data3 d0_4 quarter data3 vdd vss rx_dff
Xcapture_data4 d180_2 quarter data4 vdd vss rx_dff
Xcapture_data5 d0_3 quarter data5 vdd vss rx_dff
Xcapture_data6 d180_1 quarter data6 vdd vss rx_dff
Xcapture_data7 d0_2 quarter data7 vdd vss rx_dff
Xcapture_edge0 e270_4 quarter edge0 vdd vss rx_dff
Xcapture_edge1 e90_5 quarter edge1 vdd vss rx_dff
Xcapture_edge2 e270_3 quarter edge2 vdd vss rx_dff
Xcapture_edge3 e90_4 quarter edge3 vdd vss rx_dff
Xcapture_edge4 e270_2 quarter edge4 vdd vss rx_dff
Xcapture_edge5 e90_3 quarter edge5 vdd vss rx_dff
Xcapture_edge6 e270_1 quarter edge6 vdd vss rx_dff
Xcapture_edge7 e90_2 quarter edge7 vdd vss rx_dff

* DUMMY CLOCK LOADS
* Every clock input carries ten flop clock pins, a 30 um route and one divider
* clock pin, so the four sampler clocks see equal loads. A dummy pin is rx_clkpin,
* the part of an idle rx_dff that its clock loads, and rx_div2 has the same pin.
Xdummy_e90_1 ck_e90 vdd vss rx_clkpin
Xdummy_e90_2 ck_e90 vdd vss rx_clkpin
Xdummy_e90_3 ck_e90 vdd vss rx_clkpin
Xdummy_e90_4 ck_e90 vdd vss rx_clkpin
Xdummy_e90_5 ck_e90 vdd vss rx_clkpin
Xdummy_e90_6 ck_e90 vdd vss rx_clkpin
Xdummy_e90_7 ck_e90 vdd vss rx_clkpin
Xdummy_e90_8 ck_e90 vdd vss rx_clkpin
Xdummy_d180_1 ck_d180 vdd vss rx_clkpin
Xdummy_d180_2 ck_d180 vdd vss rx_clkpin
Xdummy_d180_3 ck_d180 vdd vss rx_clkpin
Xdummy_d180_4 ck_d180 vdd vss rx_clkpin
Xdummy_d180_5 ck_d180 vdd vss rx_clkpin
Xdummy_d180_6 ck_d180 vdd vss rx_clkpin
Xdummy_d180_7 ck_d180 vdd vss rx_clkpin
Xdummy_d180_8 ck_d180 vdd vss rx_clkpin
Xdummy_d180_9 ck_d180 vdd vss rx_clkpin
Xdummy_e270_1 ck_e270 vdd vss rx_clkpin
Xroute_d0_1 ck_d0 route_d0_1 rx_route scale={wire_scale*wire_scale_clk}
Xroute_d0_2 route_d0_1 route_d0_2 rx_route scale={wire_scale*wire_scale_clk}
Xroute_d0_3 route_d0_2 route_d0_3 rx_route scale={wire_scale*wire_scale_clk}
Xdummy_div_d0 route_d0_3 vdd vss rx_clkpin
Xroute_d180_1 ck_d180 route_d180_1 rx_route scale={wire_scale*wire_scale_clk}
Xroute_d180_2 route_d180_1 route_d180_2 rx_route scale={wire_scale*wire_scale_clk}
Xroute_d180_3 route_d180_2 route_d180_3 rx_route scale={wire_scale*wire_scale_clk}
Xdummy_div_d180 route_d180_3 vdd vss rx_clkpin
Xroute_e270_1 ck_e270 route_e270_1 rx_route scale={wire_scale*wire_scale_clk}
Xroute_e270_2 route_e270_1 route_e270_2 rx_route scale={wire_scale*wire_scale_clk}
Xroute_e270_3 route_e270_2 route_e270_3 rx_route scale={wire_scale*wire_scale_clk}
Xdummy_div_e270 route_e270_3 vdd vss rx_clkpin

* LOCAL NETS
Cd0_1 d0_1 vss {0.15f*cap_spread}
Cd0_2 d0_2 vss {0.15f*cap_spread}
Cd0_3 d0_3 vss {0.15f*cap_spread}
Cd0_4 d0_4 vss {0.15f*cap_spread}
Cd0_5 d0_5 vss {0.15f*cap_spread}
Ce90_1 e90_1 vss {0.15f*cap_spread}
Ce90_2 e90_2 vss {0.15f*cap_spread}
Ce90_3 e90_3 vss {0.15f*cap_spread}
Ce90_4 e90_4 vss {0.15f*cap_spread}
Ce90_5 e90_5 vss {0.15f*cap_spread}
Cd180_a d180_a vss {0.15f*cap_spread}
Cd180_b d180_b vss {0.15f*cap_spread}
Cd180_1 d180_1 vss {0.15f*cap_spread}
Cd180_2 d180_2 vss {0.15f*cap_spread}
Cd180_3 d180_3 vss {0.15f*cap_spread}
Cd180_4 d180_4 vss {0.15f*cap_spread}
Ce270_a e270_a vss {0.15f*cap_spread}
Ce270_b e270_b vss {0.15f*cap_spread}
Ce270_1 e270_1 vss {0.15f*cap_spread}
Ce270_2 e270_2 vss {0.15f*cap_spread}
Ce270_3 e270_3 vss {0.15f*cap_spread}
Ce270_4 e270_4 vss {0.15f*cap_spread}
Croute_d0_1 route_d0_1 vss {0.15f*cap_spread}
Croute_d0_2 route_d0_2 vss {0.15f*cap_spread}
Croute_d0_3 route_d0_3 vss {0.15f*cap_spread}
Chalf half vss {0.15f*cap_spread}
Chalf_b half_b vss {0.15f*cap_spread}
Cquarter quarter vss {0.15f*cap_spread}
Croute_e90_1 route_e90_1 vss {0.15f*cap_spread}
Croute_e90_2 route_e90_2 vss {0.15f*cap_spread}
Croute_e90_3 route_e90_3 vss {0.15f*cap_spread}
Croute_d180_1 route_d180_1 vss {0.15f*cap_spread}
Croute_d180_2 route_d180_2 vss {0.15f*cap_spread}
Croute_d180_3 route_d180_3 vss {0.15f*cap_spread}
Croute_e270_1 route_e270_1 vss {0.15f*cap_spread}
Croute_e270_2 route_e270_2 vss {0.15f*cap_spread}
Croute_e270_3 route_e270_3 vss {0.15f*cap_spread}
.ends rx_demux
