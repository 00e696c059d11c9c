.subckt rx_lane pad_p pad_n ck0 ck90 ck180 ck270 pi_sel_e pi_sel_o pi_t0 pi_t1 pi_t2 pi_t3 pi_t4 pi_t5 pi_t6 pi_t7 pi_t8 pi_t9 pi_t10 pi_t11 pi_t12 pi_t13 pi_t14 pi_t15
+ trim_d0_7 trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 trim_e90_7 trim_e90_6 trim_e90_5 trim_e90_4 trim_e90_3 trim_e90_2 trim_e90_1 trim_e90_0 trim_d180_7 trim_d180_6 trim_d180_5 trim_d180_4 trim_d180_3 trim_d180_2 trim_d180_1 trim_d180_0 trim_e270_7 trim_e270_6 trim_e270_5 trim_e270_4 trim_e270_3 trim_e270_2 trim_e270_1 trim_e270_0
+ cal_en data0 data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_beat vdd vss

* TERMINATION AT THE PINS
xterm pad_p pad_n vcm vdd vss rx_term

* PAD TO BUFFER GATES, 20 UM
xroute_gate_p1 pad_p gate_p_1 rx_route scale={wire_scale}
xroute_gate_p2 gate_p_1 gate_p rx_route scale={wire_scale}
xroute_gate_n1 pad_n gate_n_1 rx_route scale={wire_scale}
xroute_gate_n2 gate_n_1 gate_n rx_route scale={wire_scale}

* INPUT BUFFER
xbuffer gate_p gate_n buf_p buf_n cal_en vdd vss rx_buffer

* BUFFER TO SAMPLERS, 30 UM
xroute_samp_p1 buf_p samp_p_1 rx_route scale={wire_scale}
xroute_samp_p2 samp_p_1 samp_p_2 rx_route scale={wire_scale}
xroute_samp_p3 samp_p_2 samp_p rx_route scale={wire_scale}
xroute_samp_n1 buf_n samp_n_1 rx_route scale={wire_scale}
xroute_samp_n2 samp_n_1 samp_n_2 rx_route scale={wire_scale}
xroute_samp_n3 samp_n_2 samp_n rx_route scale={wire_scale}

* INTERPOLATORS
xpi_d0 ck0 ck90 ck180 ck270 pi_sel_e pi_sel_o pi_t0 pi_t1 pi_t2 pi_t3 pi_t4 pi_t5 pi_t6 pi_t7 pi_t8 pi_t9 pi_t10 pi_t11 pi_t12 pi_t13 pi_t14 pi_t15 pi_out_d0 vdd vss rx_pi
xpi_e90 ck90 ck180 ck270 ck0 pi_sel_e pi_sel_o pi_t0 pi_t1 pi_t2 pi_t3 pi_t4 pi_t5 pi_t6 pi_t7 pi_t8 pi_t9 pi_t10 pi_t11 pi_t12 pi_t13 pi_t14 pi_t15 pi_out_e90 vdd vss rx_pi
xpi_d180 ck180 ck270 ck0 ck90 pi_sel_e pi_sel_o pi_t0 pi_t1 pi_t2 pi_t3 pi_t4 pi_t5 pi_t6 pi_t7 pi_t8 pi_t9 pi_t10 pi_t11 pi_t12 pi_t13 pi_t14 pi_t15 pi_out_d180 vdd vss rx_pi
xpi_e270 ck270 ck0 ck90 ck180 pi_sel_e pi_sel_o pi_t0 pi_t1 pi_t2 pi_t3 pi_t4 pi_t5 pi_t6 pi_t7 pi_t8 pi_t9 pi_t10 pi_t11 pi_t12 pi_t13 pi_t14 pi_t15 pi_out_e270 vdd vss rx_pi

* INTERPOLATOR TO CLOCK BUFFER, 15 UM
xroute_pi_d01 pi_out_d0 pi_mid_d0 rx_route scale={0.75*wire_scale*wire_scale_pi}
xroute_pi_d02 pi_mid_d0 clkbuf_in_d0 rx_route scale={0.75*wire_scale*wire_scale_pi}
xroute_pi_e901 pi_out_e90 pi_mid_e90 rx_route scale={0.75*wire_scale*wire_scale_pi}
xroute_pi_e902 pi_mid_e90 clkbuf_in_e90 rx_route scale={0.75*wire_scale*wire_scale_pi}
xroute_pi_d1801 pi_out_d180 pi_mid_d180 rx_route scale={0.75*wire_scale*wire_scale_pi}
xroute_pi_d1802 pi_mid_d180 clkbuf_in_d180 rx_route scale={0.75*wire_scale*wire_scale_pi}
xroute_pi_e2701 pi_out_e270 pi_mid_e270 rx_route scale={0.75*wire_scale*wire_scale_pi}
xroute_pi_e2702 pi_mid_e270 clkbuf_in_e270 rx_route scale={0.75*wire_scale*wire_scale_pi}

* CLOCK BUFFERS
xclkbuf_d0 clkbuf_in_d0 clkbuf_out_d0 vdd vss rx_clkbuf
xclkbuf_e90 clkbuf_in_e90 clkbuf_out_e90 vdd vss rx_clkbuf
xclkbuf_d180 clkbuf_in_d180 clkbuf_out_d180 vdd vss rx_clkbuf
xclkbuf_e270 clkbuf_in_e270 clkbuf_out_e270 vdd vss rx_clkbuf

* CLOCK BUFFER TO SAMPLER AND DEMUX, 25 UM
xroute_clk_d01 clkbuf_out_d0 clk_d0_1 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_d02 clk_d0_1 clk_d0_2 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_d03 clk_d0_2 ck_d0 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_e901 clkbuf_out_e90 clk_e90_1 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_e902 clk_e90_1 clk_e90_2 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_e903 clk_e90_2 ck_e90 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_d1801 clkbuf_out_d180 clk_d180_1 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_d1802 clk_d180_1 clk_d180_2 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_d1803 clk_d180_2 ck_d180 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_e2701 clkbuf_out_e270 clk_e270_1 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_e2702 clk_e270_1 clk_e270_2 rx_route scale={wire_scale*wire_scale_clk*25/30}
xroute_clk_e2703 clk_e270_2 ck_e270 rx_route scale={wire_scale*wire_scale_clk*25/30}

* SAMPLERS
xsampler_d0 samp_p samp_n ck_d0 trim_d0_7 trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 q_d0 vdd vss rx_sampler
xsampler_e90 samp_p samp_n ck_e90 trim_e90_7 trim_e90_6 trim_e90_5 trim_e90_4 trim_e90_3 trim_e90_2 trim_e90_1 trim_e90_0 q_e90 vdd vss rx_sampler
xsampler_d180 samp_p samp_n ck_d180 trim_d180_7 trim_d180_6 trim_d180_5 trim_d180_4 trim_d180_3 trim_d180_2 trim_d180_1 trim_d180_0 q_d180 vdd vss rx_sampler
xsampler_e270 samp_p samp_n ck_e270 trim_e270_7 trim_e270_6 trim_e270_5 trim_e270_4 trim_e270_3 trim_e270_2 trim_e270_1 trim_e270_0 q_e270 vdd vss rx_sampler

* DEMULTIPLEXER
xdemux q_d0 q_e90 q_d180 q_e270 ck_d0 ck_e90 ck_d180 ck_e270 demux_data0 demux_data1 demux_data2 demux_data3 demux_data4 demux_data5 demux_data6 demux_data7
+ demux_edge0 demux_edge1 demux_edge2 demux_edge3 demux_edge4 demux_edge5 demux_edge6 demux_edge7 demux_clk_beat vdd vss rx_demux

* DEMUX TO LOGIC, 50 UM
xroute_data0_1 demux_data0 data0_route1 rx_route scale={wire_scale}
xroute_data0_2 data0_route1 data0_route2 rx_route scale={wire_scale}
xroute_data0_3 data0_route2 data0_route3 rx_route scale={wire_scale}
xroute_data0_4 data0_route3 data0_route4 rx_route scale={wire_scale}
xroute_data0_5 data0_route4 data0 rx_route scale={wire_scale}
xroute_data1_1 demux_data1 data1_route1 rx_route scale={wire_scale}
xroute_data1_2 data1_route1 data1_route2 rx_route scale={wire_scale}
xroute_data1_3 data1_route2 data1_route3 rx_route scale={wire_scale}
xroute_data1_4 data1_route3 data1_route4 rx_route scale={wire_scale}
xroute_data1_5 data1_route4 data1 rx_route scale={wire_scale}
xroute_data2_1 demux_data2 data2_route1 rx_route scale={wire_scale}
xroute_data2_2 data2_route1 data2_route2 rx_route scale={wire_scale}
xroute_data2_3 data2_route2 data2_route3 rx_route scale={wire_scale}
xroute_data2_4 data2_route3 data2_route4 rx_route scale={wire_scale}
xroute_data2_5 data2_route4 data2 rx_route scale={wire_scale}
xroute_data3_1 demux_data3 data3_route1 rx_route scale={wire_scale}
xroute_data3_2 data3_route1 data3_route2 rx_route scale={wire_scale}
xroute_data3_3 data3_route2 data3_route3 rx_route scale={wire_scale}
xroute_data3_4 data3_route3 data3_route4 rx_route scale={wire_scale}
xroute_data3_5 data3_route4 data3 rx_route scale={wire_scale}
xroute_data4_1 demux_data4 data4_route1 rx_route scale={wire_scale}
xroute_data4_2 data4_route1 data4_route2 rx_route scale={wire_scale}
xroute_data4_3 data4_route2 data4_route3 rx_route scale={wire_scale}
xroute_data4_4 data4_route3 data4_route4 rx_route scale={wire_scale}
xroute_data4_5 data4_route4 data4 rx_route scale={wire_scale}
xroute_data5_1 demux_data5 data5_route1 rx_route scale={wire_scale}
xroute_data5_2 data5_route1 data5_route2 rx_route scale={wire_scale}
xroute_data5_3 data5_route2 data5_route3 rx_route scale={wire_scale}
xroute_data5_4 data5_route3 data5_route4 rx_route scale={wire_scale}
xroute_data5_5 data5_route4 data5 rx_route scale={wire_scale}
xroute_data6_1 demux_data6 data6_route1 rx_route scale={wire_scale}
xroute_data6_2 data6_route1 data6_route2 rx_route scale={wire_scale}
xroute_data6_3 data6_route2 data6_route3 rx_route scale={wire_scale}
xroute_data6_4 data6_route3 data6_route4 rx_route scale={wire_scale}
xroute_data6_5 data6_route4 data6 rx_route scale={wire_scale}
xroute_data7_1 demux_data7 data7_route1 rx_route scale={wire_scale}
xroute_data7_2 data7_route1 data7_route2 rx_route scale={wire_scale}
xroute_data7_3 data7_route2 data7_route3 rx_route scale={wire_scale}
xroute_data7_4 data7_route3 data7_route4 rx_route scale={wire_scale}
xroute_data7_5 data7_route4 data7 rx_route scale={wire_scale}
xroute_edge0_1 demux_edge0 edge0_route1 rx_route scale={wire_scale}
xroute_edge0_2 edge0_route1 edge0_route2 rx_route scale={wire_scale}
xroute_edge0_3 edge0_route2 edge0_route3 rx_route scale={wire_scale}
xroute_edge0_4 edge0_route3 edge0_route4 rx_route scale={wire_scale}
xroute_edge0_5 edge0_route4 edge0 rx_route scale={wire_scale}
xroute_edge1_1 demux_edge1 edge1_route1 rx_route scale={wire_scale}
xroute_edge1_2 edge1_route1 edge1_route2 rx_route scale={wire_scale}
xroute_edge1_3 edge1_route2 edge1_route3 rx_route scale={wire_scale}
xroute_edge1_4 edge1_route3 edge1_route4 rx_route scale={wire_scale}
xroute_edge1_5 edge1_route4 edge1 rx_route scale={wire_scale}
xroute_edge2_1 demux_edge2 edge2_route1 rx_route scale={wire_scale}
xroute_edge2_2 edge2_route1 edge2_route2 rx_route scale={wire_scale}
xroute_edge2_3 edge2_route2 edge2_route3 rx_route scale={wire_scale}
xroute_edge2_4 edge2_route3 edge2_route4 rx_route scale={wire_scale}
xroute_edge2_5 edge2_route4 edge2 rx_route scale={wire_scale}
xroute_edge3_1 demux_edge3 edge3_route1 rx_route scale={wire_scale}
xroute_edge3_2 edge3_route1 edge3_route2 rx_route scale={wire_scale}
xroute_edge3_3 edge3_route2 edge3_route3 rx_route scale={wire_scale}
xroute_edge3_4 edge3_route3 edge3_route4 rx_route scale={wire_scale}
xroute_edge3_5 edge3_route4 edge3 rx_route scale={wire_scale}
xroute_edge4_1 demux_edge4 edge4_route1 rx_route scale={wire_scale}
xroute_edge4_2 edge4_route1 edge4_route2 rx_route scale={wire_scale}
xroute_edge4_3 edge4_route2 edge4_route3 rx_route scale={wire_scale}
xroute_edge4_4 edge4_route3 edge4_route4 rx_route scale={wire_scale}
xroute_edge4_5 edge4_route4 edge4 rx_route scale={wire_scale}
xroute_edge5_1 demux_edge5 edge5_route1 rx_route scale={wire_scale}
xroute_edge5_2 edge5_route1 edge5_route2 rx_route scale={wire_scale}
xroute_edge5_3 edge5_route2 edge5_route3 rx_route scale={wire_scale}
xroute_edge5_4 edge5_route3 edge5_route4 rx_route scale={wire_scale}
xroute_edge5_5 edge5_route4 edge5 rx_route scale={wire_scale}
xroute_edge6_1 demux_edge6 edge6_route1 rx_route scale={wire_scale}
xroute_edge6_2 edge6_route1 edge6_route2 rx_route scale={wire_scale}
xroute_edge6_3 edge6_route2 edge6_route3 rx_route scale={wire_scale}
xroute_edge6_4 edge6_route3 edge6_route4 rx_route scale={wire_scale}
xroute_edge6_5 edge6_route4 edge6 rx_route scale={wire_scale}
xroute_edge7_1 demux_edge7 edge7_route1 rx_route scale={wire_scale}
xroute_edge7_2 edge7_route1 edge7_route2 rx_route scale={wire_scale}
xroute_edge7_3 edge7_route2 edge7_route3 rx_route scale={wire_scale}
xroute_edge7_4 edge7_route3 edge7_route4 rx_route scale={wire_scale}
xroute_edge7_5 edge7_route4 edge7 rx_route scale={wire_scale}
xroute_clk_beat_1 demux_clk_beat clk_beat_route1 rx_route scale={wire_scale}
xroute_clk_beat_2 clk_beat_route1 clk_beat_route2 rx_route scale={wire_scale}
xroute_clk_beat_3 clk_beat_route2 clk_beat_route3 rx_route scale={wire_scale}
xroute_clk_beat_4 clk_beat_route3 clk_beat_route4 rx_route scale={wire_scale}
xroute_clk_beat_5 clk_beat_route4 clk_beat rx_route scale={wire_scale}
.ends rx_lane
