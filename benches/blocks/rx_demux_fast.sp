rx_demux retiming, fast samplers, doubled clock wires
.param d_sa=12p
* The clock drivers carry the demux clock load and lag the stand-in samplers, so
* each stand-in waits that much longer. The bench prints the d_sa that results.
.param driver_lag=7p
.param wire_scale_clk=2

* SUPPLIES
Vdemux vdd_demux 0 {vdd}
Vbench vdd 0 {vdd}
Vss vss 0 0

* SAMPLER CLOCKS
Vck_d0 ck_d0_src 0 pulse({vdd} 0 92.50p 15p 15p 47.5p 125p)
Rck_d0 ck_d0_src ck_d0_gate {100*res_spread}
Nck_d0_p ck_d0_drive ck_d0_gate vdd vdd pmos_lvt l=21n nfin=8
Nck_d0_n ck_d0_drive ck_d0_gate vss vss nmos_lvt l=21n nfin=8
Vload_d0 ck_d0_drive ck_d0 0
Vck_e90 ck_e90_src 0 pulse({vdd} 0 123.75p 15p 15p 47.5p 125p)
Rck_e90 ck_e90_src ck_e90_gate {100*res_spread}
Nck_e90_p ck_e90_drive ck_e90_gate vdd vdd pmos_lvt l=21n nfin=8
Nck_e90_n ck_e90_drive ck_e90_gate vss vss nmos_lvt l=21n nfin=8
Vload_e90 ck_e90_drive ck_e90 0
Vck_d180 ck_d180_src 0 pulse({vdd} 0 155.00p 15p 15p 47.5p 125p)
Rck_d180 ck_d180_src ck_d180_gate {100*res_spread}
Nck_d180_p ck_d180_drive ck_d180_gate vdd vdd pmos_lvt l=21n nfin=8
Nck_d180_n ck_d180_drive ck_d180_gate vss vss nmos_lvt l=21n nfin=8
Vload_d180 ck_d180_drive ck_d180 0
Vck_e270 ck_e270_src 0 pulse({vdd} 0 186.25p 15p 15p 47.5p 125p)
Rck_e270 ck_e270_src ck_e270_gate {100*res_spread}
Nck_e270_p ck_e270_drive ck_e270_gate vdd vdd pmos_lvt l=21n nfin=8
Nck_e270_n ck_e270_drive ck_e270_gate vss vss nmos_lvt l=21n nfin=8
Vload_e270 ck_e270_drive ck_e270 0

* STAND-IN SAMPLER OUTPUTS
Vq_d0 q_d0_src 0 pwl(0 {vdd} 92.50p {vdd} 107.50p 0 217.50p 0 232.50p {vdd} 342.50p {vdd} 357.50p 0 467.50p 0 482.50p {vdd} 842.50p {vdd} 857.50p 0 967.50p 0 982.50p {vdd} 1467.50p {vdd} 1482.50p 0 1717.50p 0 1732.50p {vdd} 2092.50p {vdd} 2107.50p 0 2217.50p 0 2232.50p {vdd} 2717.50p {vdd} 2732.50p 0 2842.50p 0 2857.50p {vdd} 3342.50p {vdd} 3357.50p 0 3592.50p 0 3607.50p {vdd} 3842.50p {vdd} 3857.50p 0 3967.50p 0 3982.50p {vdd} 4342.50p {vdd} 4357.50p 0 4467.50p 0 4482.50p {vdd} 4967.50p {vdd} 4982.50p 0 5842.50p 0 5857.50p {vdd}) td={d_sa+driver_lag}
Rq_d0 q_d0_src q_d0_gate {100*res_spread}
Nq_d0_p q_d0 q_d0_gate vdd vdd pmos_lvt l=21n nfin=2
Nq_d0_n q_d0 q_d0_gate vss vss nmos_lvt l=21n nfin=2
Vq_e90 q_e90_src 0 pwl(0 {vdd} 373.75p {vdd} 388.75p 0 998.75p 0 1013.75p {vdd} 1248.75p {vdd} 1263.75p 0 1373.75p 0 1388.75p {vdd} 1498.75p {vdd} 1513.75p 0 1623.75p 0 1638.75p {vdd} 1748.75p {vdd} 1763.75p 0 1998.75p 0 2013.75p {vdd} 2248.75p {vdd} 2263.75p 0 2873.75p 0 2888.75p {vdd} 3123.75p {vdd} 3138.75p 0 3373.75p 0 3388.75p {vdd} 3623.75p {vdd} 3638.75p 0 4248.75p 0 4263.75p {vdd} 4373.75p {vdd} 4388.75p 0 4623.75p 0 4638.75p {vdd} 4873.75p {vdd} 4888.75p 0 4998.75p 0 5013.75p {vdd} 5248.75p {vdd} 5263.75p 0 5373.75p 0 5388.75p {vdd} 5623.75p {vdd} 5638.75p 0 5998.75p 0 6013.75p {vdd}) td={d_sa+driver_lag}
Rq_e90 q_e90_src q_e90_gate {100*res_spread}
Nq_e90_p q_e90 q_e90_gate vdd vdd pmos_lvt l=21n nfin=2
Nq_e90_n q_e90 q_e90_gate vss vss nmos_lvt l=21n nfin=2
Vq_d180 q_d180_src 0 pwl(0 {vdd} 280.00p {vdd} 295.00p 0 655.00p 0 670.00p {vdd} 780.00p {vdd} 795.00p 0 1405.00p 0 1420.00p {vdd} 2405.00p {vdd} 2420.00p 0 2530.00p 0 2545.00p {vdd} 2655.00p {vdd} 2670.00p 0 2905.00p 0 2920.00p {vdd} 3155.00p {vdd} 3170.00p 0 3530.00p 0 3545.00p {vdd} 3780.00p {vdd} 3795.00p 0 4405.00p 0 4420.00p {vdd} 4530.00p {vdd} 4545.00p 0 4780.00p 0 4795.00p {vdd} 5280.00p {vdd} 5295.00p 0 5405.00p 0 5420.00p {vdd} 5655.00p {vdd} 5670.00p 0 5780.00p 0 5795.00p {vdd}) td={d_sa+driver_lag}
Rq_d180 q_d180_src q_d180_gate {100*res_spread}
Nq_d180_p q_d180 q_d180_gate vdd vdd pmos_lvt l=21n nfin=2
Nq_d180_n q_d180 q_d180_gate vss vss nmos_lvt l=21n nfin=2
Vq_e270 q_e270_src 0 pwl(0 {vdd} 436.25p {vdd} 451.25p 0 561.25p 0 576.25p {vdd} 936.25p {vdd} 951.25p 0 1061.25p 0 1076.25p {vdd} 1186.25p {vdd} 1201.25p 0 1686.25p 0 1701.25p {vdd} 1936.25p {vdd} 1951.25p 0 2561.25p 0 2576.25p {vdd} 2936.25p {vdd} 2951.25p 0 3311.25p 0 3326.25p {vdd} 3686.25p {vdd} 3701.25p 0 3811.25p 0 3826.25p {vdd} 4061.25p {vdd} 4076.25p 0 4186.25p 0 4201.25p {vdd} 4311.25p {vdd} 4326.25p 0 4561.25p 0 4576.25p {vdd} 4686.25p {vdd} 4701.25p 0 4811.25p 0 4826.25p {vdd} 4936.25p {vdd} 4951.25p 0 5061.25p 0 5076.25p {vdd} 5436.25p {vdd} 5451.25p 0 5561.25p 0 5576.25p {vdd} 5811.25p {vdd} 5826.25p 0 6061.25p 0 6076.25p {vdd}) td={d_sa+driver_lag}
Rq_e270 q_e270_src q_e270_gate {100*res_spread}
Nq_e270_p q_e270 q_e270_gate vdd vdd pmos_lvt l=21n nfin=2
Nq_e270_n q_e270 q_e270_gate vss vss nmos_lvt l=21n nfin=2

* DEMUX
Xdemux q_d0 q_e90 q_d180 q_e270 ck_d0 ck_e90 ck_d180 ck_e270 data0 data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_beat vdd_demux vss rx_demux

* LOGIC INPUT LOADS
Xroute_data0_1 data0 data0_r1 rx_route scale={wire_scale}
Xroute_data0_2 data0_r1 data0_r2 rx_route scale={wire_scale}
Xroute_data0_3 data0_r2 data0_r3 rx_route scale={wire_scale}
Xroute_data0_4 data0_r3 data0_r4 rx_route scale={wire_scale}
Xroute_data0_5 data0_r4 data0_far rx_route scale={wire_scale}
Ndata0_load_p data0_load data0_far vdd vdd pmos_lvt l=21n nfin=2
Ndata0_load_n data0_load data0_far vss vss nmos_lvt l=21n nfin=2
Xroute_data1_1 data1 data1_r1 rx_route scale={wire_scale}
Xroute_data1_2 data1_r1 data1_r2 rx_route scale={wire_scale}
Xroute_data1_3 data1_r2 data1_r3 rx_route scale={wire_scale}
Xroute_data1_4 data1_r3 data1_r4 rx_route scale={wire_scale}
Xroute_data1_5 data1_r4 data1_far rx_route scale={wire_scale}
Ndata1_load_p data1_load data1_far vdd vdd pmos_lvt l=21n nfin=2
Ndata1_load_n data1_load data1_far vss vss nmos_lvt l=21n nfin=2
Xroute_data2_1 data2 data2_r1 rx_route scale={wire_scale}
Xroute_data2_2 data2_r1 data2_r2 rx_route scale={wire_scale}
Xroute_data2_3 data2_r2 data2_r3 rx_route scale={wire_scale}
Xroute_data2_4 data2_r3 data2_r4 rx_route scale={wire_scale}
Xroute_data2_5 data2_r4 data2_far rx_route scale={wire_scale}
Ndata2_load_p data2_load data2_far vdd vdd pmos_lvt l=21n nfin=2
Ndata2_load_n data2_load data2_far vss vss nmos_lvt l=21n nfin=2
Xroute_data3_1 data3 data3_r1 rx_route scale={wire_scale}
Xroute_data3_2 data3_r1 data3_r2 rx_route scale={wire_scale}
Xroute_data3_3 data3_r2 data3_r3 rx_route scale={wire_scale}
Xroute_data3_4 data3_r3 data3_r4 rx_route scale={wire_scale}
Xroute_data3_5 data3_r4 data3_far rx_route scale={wire_scale}
Ndata3_load_p data3_load data3_far vdd vdd pmos_lvt l=21n nfin=2
Ndata3_load_n data3_load data3_far vss vss nmos_lvt l=21n nfin=2
Xroute_data4_1 data4 data4_r1 rx_route scale={wire_scale}
Xroute_data4_2 data4_r1 data4_r2 rx_route scale={wire_scale}
Xroute_data4_3 data4_r2 data4_r3 rx_route scale={wire_scale}
Xroute_data4_4 data4_r3 data4_r4 rx_route scale={wire_scale}
Xroute_data4_5 data4_r4 data4_far rx_route scale={wire_scale}
Ndata4_load_p data4_load data4_far vdd vdd pmos_lvt l=21n nfin=2
Ndata4_load_n data4_load data4_far vss vss nmos_lvt l=21n nfin=2
Xroute_data5_1 data5 data5_r1 rx_route scale={wire_scale}
Xroute_data5_2 data5_r1 data5_r2 rx_route scale={wire_scale}
Xroute_data5_3 data5_r2 data5_r3 rx_route scale={wire_scale}
Xroute_data5_4 data5_r3 data5_r4 rx_route scale={wire_scale}
Xroute_data5_5 data5_r4 data5_far rx_route scale={wire_scale}
Ndata5_load_p data5_load data5_far vdd vdd pmos_lvt l=21n nfin=2
Ndata5_load_n data5_load data5_far vss vss nmos_lvt l=21n nfin=2
Xroute_data6_1 data6 data6_r1 rx_route scale={wire_scale}
Xroute_data6_2 data6_r1 data6_r2 rx_route scale={wire_scale}
Xroute_data6_3 data6_r2 data6_r3 rx_route scale={wire_scale}
Xroute_data6_4 data6_r3 data6_r4 rx_route scale={wire_scale}
Xroute_data6_5 data6_r4 data6_far rx_route scale={wire_scale}
Ndata6_load_p data6_load data6_far vdd vdd pmos_lvt l=21n nfin=2
Ndata6_load_n data6_load data6_far vss vss nmos_lvt l=21n nfin=2
Xroute_data7_1 data7 data7_r1 rx_route scale={wire_scale}
Xroute_data7_2 data7_r1 data7_r2 rx_route scale={wire_scale}
Xroute_data7_3 data7_r2 data7_r3 rx_route scale={wire_scale}
Xroute_data7_4 data7_r3 data7_r4 rx_route scale={wire_scale}
Xroute_data7_5 data7_r4 data7_far rx_route scale={wire_scale}
Ndata7_load_p data7_load data7_far vdd vdd pmos_lvt l=21n nfin=2
Ndata7_load_n data7_load data7_far vss vss nmos_lvt l=21n nfin=2
Xroute_edge0_1 edge0 edge0_r1 rx_route scale={wire_scale}
Xroute_edge0_2 edge0_r1 edge0_r2 rx_route scale={wire_scale}
Xroute_edge0_3 edge0_r2 edge0_r3 rx_route scale={wire_scale}
Xroute_edge0_4 edge0_r3 edge0_r4 rx_route scale={wire_scale}
Xroute_edge0_5 edge0_r4 edge0_far rx_route scale={wire_scale}
Nedge0_load_p edge0_load edge0_far vdd vdd pmos_lvt l=21n nfin=2
Nedge0_load_n edge0_load edge0_far vss vss nmos_lvt l=21n nfin=2
Xroute_edge1_1 edge1 edge1_r1 rx_route scale={wire_scale}
Xroute_edge1_2 edge1_r1 edge1_r2 rx_route scale={wire_scale}
Xroute_edge1_3 edge1_r2 edge1_r3 rx_route scale={wire_scale}
Xroute_edge1_4 edge1_r3 edge1_r4 rx_route scale={wire_scale}
Xroute_edge1_5 edge1_r4 edge1_far rx_route scale={wire_scale}
Nedge1_load_p edge1_load edge1_far vdd vdd pmos_lvt l=21n nfin=2
Nedge1_load_n edge1_load edge1_far vss vss nmos_lvt l=21n nfin=2
Xroute_edge2_1 edge2 edge2_r1 rx_route scale={wire_scale}
Xroute_edge2_2 edge2_r1 edge2_r2 rx_route scale={wire_scale}
Xroute_edge2_3 edge2_r2 edge2_r3 rx_route scale={wire_scale}
Xroute_edge2_4 edge2_r3 edge2_r4 rx_route scale={wire_scale}
Xroute_edge2_5 edge2_r4 edge2_far rx_route scale={wire_scale}
Nedge2_load_p edge2_load edge2_far vdd vdd pmos_lvt l=21n nfin=2
Nedge2_load_n edge2_load edge2_far vss vss nmos_lvt l=21n nfin=2
Xroute_edge3_1 edge3 edge3_r1 rx_route scale={wire_scale}
Xroute_edge3_2 edge3_r1 edge3_r2 rx_route scale={wire_scale}
Xroute_edge3_3 edge3_r2 edge3_r3 rx_route scale={wire_scale}
Xroute_edge3_4 edge3_r3 edge3_r4 rx_route scale={wire_scale}
Xroute_edge3_5 edge3_r4 edge3_far rx_route scale={wire_scale}
Nedge3_load_p edge3_load edge3_far vdd vdd pmos_lvt l=21n nfin=2
Nedge3_load_n edge3_load edge3_far vss vss nmos_lvt l=21n nfin=2
Xroute_edge4_1 edge4 edge4_r1 rx_route scale={wire_scale}
Xroute_edge4_2 edge4_r1 edge4_r2 rx_route scale={wire_scale}
Xroute_edge4_3 edge4_r2 edge4_r3 rx_route scale={wire_scale}
Xroute_edge4_4 edge4_r3 edge4_r4 rx_route scale={wire_scale}
Xroute_edge4_5 edge4_r4 edge4_far rx_route scale={wire_scale}
Nedge4_load_p edge4_load edge4_far vdd vdd pmos_lvt l=21n nfin=2
Nedge4_load_n edge4_load edge4_far vss vss nmos_lvt l=21n nfin=2
Xroute_edge5_1 edge5 edge5_r1 rx_route scale={wire_scale}
Xroute_edge5_2 edge5_r1 edge5_r2 rx_route scale={wire_scale}
Xroute_edge5_3 edge5_r2 edge5_r3 rx_route scale={wire_scale}
Xroute_edge5_4 edge5_r3 edge5_r4 rx_route scale={wire_scale}
Xroute_edge5_5 edge5_r4 edge5_far rx_route scale={wire_scale}
Nedge5_load_p edge5_load edge5_far vdd vdd pmos_lvt l=21n nfin=2
Nedge5_load_n edge5_load edge5_far vss vss nmos_lvt l=21n nfin=2
Xroute_edge6_1 edge6 edge6_r1 rx_route scale={wire_scale}
Xroute_edge6_2 edge6_r1 edge6_r2 rx_route scale={wire_scale}
Xroute_edge6_3 edge6_r2 edge6_r3 rx_route scale={wire_scale}
Xroute_edge6_4 edge6_r3 edge6_r4 rx_route scale={wire_scale}
Xroute_edge6_5 edge6_r4 edge6_far rx_route scale={wire_scale}
Nedge6_load_p edge6_load edge6_far vdd vdd pmos_lvt l=21n nfin=2
Nedge6_load_n edge6_load edge6_far vss vss nmos_lvt l=21n nfin=2
Xroute_edge7_1 edge7 edge7_r1 rx_route scale={wire_scale}
Xroute_edge7_2 edge7_r1 edge7_r2 rx_route scale={wire_scale}
Xroute_edge7_3 edge7_r2 edge7_r3 rx_route scale={wire_scale}
Xroute_edge7_4 edge7_r3 edge7_r4 rx_route scale={wire_scale}
Xroute_edge7_5 edge7_r4 edge7_far rx_route scale={wire_scale}
Nedge7_load_p edge7_load edge7_far vdd vdd pmos_lvt l=21n nfin=2
Nedge7_load_n edge7_load edge7_far vss vss nmos_lvt l=21n nfin=2
Xroute_clk_beat_1 clk_beat clk_beat_r1 rx_route scale={wire_scale}
Xroute_clk_beat_2 clk_beat_r1 clk_beat_r2 rx_route scale={wire_scale}
Xroute_clk_beat_3 clk_beat_r2 clk_beat_r3 rx_route scale={wire_scale}
Xroute_clk_beat_4 clk_beat_r3 clk_beat_r4 rx_route scale={wire_scale}
Xroute_clk_beat_5 clk_beat_r4 clk_beat_far rx_route scale={wire_scale}
Nclk_beat_load_p clk_beat_load clk_beat_far vdd vdd pmos_lvt l=21n nfin=2
Nclk_beat_load_n clk_beat_load clk_beat_far vss vss nmos_lvt l=21n nfin=2

* START-UP
.ic v(xdemux.xdiv_half.s)=0 v(xdemux.xdiv_quarter.m)=0

.option rshunt=1e9
.tran 1p 5.2n
.meas tran demux_current avg i(vdemux) from=1.2n to=5.2n
.meas tran ck_d0_charge integ i(vload_d0) from=3060.00p to=3150.00p
.meas tran ck_e90_charge integ i(vload_e90) from=3091.25p to=3181.25p
.meas tran ck_d180_charge integ i(vload_d180) from=3122.50p to=3212.50p
.meas tran ck_e270_charge integ i(vload_e270) from=3153.75p to=3243.75p
.control
run
wrdata waves.txt v(ck_d0) v(ck_e90) v(ck_d180) v(ck_e270) v(q_d0) v(q_e90) v(q_d180) v(q_e270) v(xdemux.quarter) v(clk_beat) v(clk_beat_far) v(xdemux.d0_1) v(xdemux.d0_2) v(xdemux.d0_3) v(xdemux.d0_4) v(xdemux.d0_5) v(xdemux.e90_1) v(xdemux.e90_2) v(xdemux.e90_3) v(xdemux.e90_4) v(xdemux.e90_5) v(xdemux.d180_a) v(xdemux.d180_b) v(xdemux.d180_1) v(xdemux.d180_2) v(xdemux.d180_3) v(xdemux.d180_4) v(xdemux.e270_a) v(xdemux.e270_b) v(xdemux.e270_1) v(xdemux.e270_2) v(xdemux.e270_3) v(xdemux.e270_4) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(edge0) v(edge1) v(edge2) v(edge3) v(edge4) v(edge5) v(edge6) v(edge7) v(data0_far) v(data1_far) v(data2_far) v(data3_far) v(data4_far) v(data5_far) v(data6_far) v(data7_far) v(edge0_far) v(edge1_far) v(edge2_far) v(edge3_far) v(edge4_far) v(edge5_far) v(edge6_far) v(edge7_far)
.endc
.end
