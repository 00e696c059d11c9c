.subckt rx_pi ph_a ph_b ph_c ph_d sel_e sel_o t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 clk_out vdd vss

* SELECT DRIVERS
Nsel_e_n sel_e_b sel_e vss vss nmos_lvt l=21n nfin=6 $ 6 fins: holds the select against the kick of the mux switch gates, whose bounce on one fin moved the quadrants apart
Nsel_e_p sel_e_b sel_e vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: holds the select against the kick of the mux switch gates, whose bounce on one fin moved the quadrants apart
Nsel_e_tn sel_e_t sel_e_b vss vss nmos_lvt l=21n nfin=6 $ 6 fins: drives the true select as stiffly as its complement, in place of the code wire
Nsel_e_tp sel_e_t sel_e_b vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: drives the true select as stiffly as its complement, in place of the code wire
Nsel_o_n sel_o_b sel_o vss vss nmos_lvt l=21n nfin=6 $ 6 fins: holds the select against the kick of the mux switch gates, whose bounce on one fin moved the quadrants apart
Nsel_o_p sel_o_b sel_o vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: holds the select against the kick of the mux switch gates, whose bounce on one fin moved the quadrants apart
Nsel_o_tn sel_o_t sel_o_b vss vss nmos_lvt l=21n nfin=6 $ 6 fins: drives the true select as stiffly as its complement, in place of the code wire
Nsel_o_tp sel_o_t sel_o_b vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: drives the true select as stiffly as its complement, in place of the code wire

* QUADRANT MUXES
Nmux_a_pi mux_a_ps ph_a vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: one more than the other mux devices, to shorten the high time that the mux's slow rise stretches most at ss_hot
Nmux_a_pe even_b sel_e_t mux_a_ps vdd pmos_lvt l=21n nfin=11 $ 11 fins: same as the n devices
Nmux_a_ne even_b sel_e_b mux_a_ns vss nmos_lvt l=21n nfin=11 $ 11 fins: same as the input device
Nmux_a_ni mux_a_ns ph_a vss vss nmos_lvt l=21n nfin=11 $ 11 fins: an edge into the 160 unit gate fins slow enough to keep the code line straight at ff_cold
Nmux_c_pi mux_c_ps ph_c vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: one more than the other mux devices, to shorten the high time that the mux's slow rise stretches most at ss_hot
Nmux_c_pe even_b sel_e_b mux_c_ps vdd pmos_lvt l=21n nfin=11 $ 11 fins: same as the n devices
Nmux_c_ne even_b sel_e_t mux_c_ns vss nmos_lvt l=21n nfin=11 $ 11 fins: same as the input device
Nmux_c_ni mux_c_ns ph_c vss vss nmos_lvt l=21n nfin=11 $ 11 fins: an edge into the 160 unit gate fins slow enough to keep the code line straight at ff_cold
Nmux_b_pi mux_b_ps ph_b vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: one more than the other mux devices, to shorten the high time that the mux's slow rise stretches most at ss_hot
Nmux_b_pe odd_b sel_o_t mux_b_ps vdd pmos_lvt l=21n nfin=11 $ 11 fins: same as the n devices
Nmux_b_ne odd_b sel_o_b mux_b_ns vss nmos_lvt l=21n nfin=11 $ 11 fins: same as the input device
Nmux_b_ni mux_b_ns ph_b vss vss nmos_lvt l=21n nfin=11 $ 11 fins: an edge into the 160 unit gate fins slow enough to keep the code line straight at ff_cold
Nmux_d_pi mux_d_ps ph_d vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: one more than the other mux devices, to shorten the high time that the mux's slow rise stretches most at ss_hot
Nmux_d_pe odd_b sel_o_b mux_d_ps vdd pmos_lvt l=21n nfin=11 $ 11 fins: same as the n devices
Nmux_d_ne odd_b sel_o_t mux_d_ns vss nmos_lvt l=21n nfin=11 $ 11 fins: same as the input device
Nmux_d_ni mux_d_ns ph_d vss vss nmos_lvt l=21n nfin=11 $ 11 fins: an edge into the 160 unit gate fins slow enough to keep the code line straight at ff_cold

* WEIGHT UNITS
Nt0_n t0_b t0 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt0_p t0_b t0 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu0e_pi u0e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu0e_pe mix t0 u0e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu0e_ne mix t0_b u0e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu0e_ni u0e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu0o_pi u0o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu0o_pe mix t0_b u0o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu0o_ne mix t0 u0o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu0o_ni u0o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt1_n t1_b t1 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt1_p t1_b t1 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu1e_pi u1e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu1e_pe mix t1 u1e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu1e_ne mix t1_b u1e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu1e_ni u1e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu1o_pi u1o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu1o_pe mix t1_b u1o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu1o_ne mix t1 u1o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu1o_ni u1o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt2_n t2_b t2 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt2_p t2_b t2 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu2e_pi u2e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu2e_pe mix t2 u2e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu2e_ne mix t2_b u2e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu2e_ni u2e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu2o_pi u2o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu2o_pe mix t2_b u2o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu2o_ne mix t2 u2o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu2o_ni u2o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt3_n t3_b t3 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt3_p t3_b t3 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu3e_pi u3e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu3e_pe mix t3 u3e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu3e_ne mix t3_b u3e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu3e_ni u3e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu3o_pi u3o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu3o_pe mix t3_b u3o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu3o_ne mix t3 u3o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu3o_ni u3o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt4_n t4_b t4 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt4_p t4_b t4 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu4e_pi u4e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu4e_pe mix t4 u4e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu4e_ne mix t4_b u4e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu4e_ni u4e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu4o_pi u4o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu4o_pe mix t4_b u4o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu4o_ne mix t4 u4o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu4o_ni u4o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt5_n t5_b t5 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt5_p t5_b t5 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu5e_pi u5e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu5e_pe mix t5 u5e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu5e_ne mix t5_b u5e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu5e_ni u5e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu5o_pi u5o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu5o_pe mix t5_b u5o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu5o_ne mix t5 u5o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu5o_ni u5o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt6_n t6_b t6 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt6_p t6_b t6 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu6e_pi u6e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu6e_pe mix t6 u6e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu6e_ne mix t6_b u6e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu6e_ni u6e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu6o_pi u6o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu6o_pe mix t6_b u6o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu6o_ne mix t6 u6o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu6o_ni u6o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt7_n t7_b t7 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt7_p t7_b t7 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu7e_pi u7e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu7e_pe mix t7 u7e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu7e_ne mix t7_b u7e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu7e_ni u7e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu7o_pi u7o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu7o_pe mix t7_b u7o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu7o_ne mix t7 u7o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu7o_ni u7o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt8_n t8_b t8 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt8_p t8_b t8 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu8e_pi u8e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu8e_pe mix t8 u8e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu8e_ne mix t8_b u8e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu8e_ni u8e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu8o_pi u8o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu8o_pe mix t8_b u8o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu8o_ne mix t8 u8o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu8o_ni u8o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt9_n t9_b t9 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt9_p t9_b t9 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu9e_pi u9e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu9e_pe mix t9 u9e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu9e_ne mix t9_b u9e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu9e_ni u9e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu9o_pi u9o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu9o_pe mix t9_b u9o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu9o_ne mix t9 u9o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu9o_ni u9o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt10_n t10_b t10 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt10_p t10_b t10 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu10e_pi u10e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu10e_pe mix t10 u10e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu10e_ne mix t10_b u10e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu10e_ni u10e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu10o_pi u10o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu10o_pe mix t10_b u10o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu10o_ne mix t10 u10o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu10o_ni u10o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt11_n t11_b t11 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt11_p t11_b t11 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu11e_pi u11e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu11e_pe mix t11 u11e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu11e_ne mix t11_b u11e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu11e_ni u11e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu11o_pi u11o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu11o_pe mix t11_b u11o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu11o_ne mix t11 u11o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu11o_ni u11o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt12_n t12_b t12 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt12_p t12_b t12 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu12e_pi u12e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu12e_pe mix t12 u12e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu12e_ne mix t12_b u12e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu12e_ni u12e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu12o_pi u12o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu12o_pe mix t12_b u12o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu12o_ne mix t12 u12o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu12o_ni u12o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt13_n t13_b t13 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt13_p t13_b t13 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu13e_pi u13e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu13e_pe mix t13 u13e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu13e_ne mix t13_b u13e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu13e_ni u13e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu13o_pi u13o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu13o_pe mix t13_b u13o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu13o_ne mix t13 u13o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu13o_ni u13o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt14_n t14_b t14 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt14_p t14_b t14 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu14e_pi u14e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu14e_pe mix t14 u14e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu14e_ne mix t14_b u14e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu14e_ni u14e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu14o_pi u14o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu14o_pe mix t14_b u14o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu14o_ne mix t14 u14o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu14o_ni u14o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nt15_n t15_b t15 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nt15_p t15_b t15 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: holds the complement against the kick of the enable gates, whose bounce on one fin set the all-even and all-odd high times 2% of the period apart at ss_hot
Nu15e_pi u15e_ps even_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu15e_pe mix t15 u15e_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu15e_ne mix t15_b u15e_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu15e_ni u15e_ns even_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu15o_pi u15o_ps odd_b vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu15o_pe mix t15_b u15o_ps vdd pmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu15o_ne mix t15 u15o_ns vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW
Nu15o_ni u15o_ns odd_b vss vss nmos_lvt l=21n nfin=5 $ 5 fins: one weight of 16, five fins for a fifth of a fin's threshold variance, which holds the data-to-edge error at ss_hot inside the slice's 500 uW

* MIXING NODE AND RESTORING STAGES
Cmix mix vss {66f*cap_spread} $ 13.2 fF for each fin of the units keeps the mix edge slower than the quadrant spacing at ff_cold. At 12 fF the fifth step of each quadrant was 3.93 ps there, and quadrant mux mismatch took it to 4.09 ps
Nrestore_n mix_b mix vss vss nmos_lvt l=21n nfin=18 $ 18 fins: threshold under vdd/2, because the units pull down harder than up; large, because the slow mix edge turns its threshold mismatch into timing
Nrestore_p mix_b mix vdd vdd pmos_lvt l=21n nfin=11 $ 11 fins: threshold under vdd/2, because the units pull down harder than up, and placed to centre the high time between ss_cold and ss_hot
Ndrive_n clk_out mix_b vss vss nmos_lvt l=21n nfin=16 $ 16 fins: a sharp edge through the 15 um route, so that the clock buffer's input mismatch moves the edge less
Ndrive_p clk_out mix_b vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: a sharp edge through the 15 um route, so that the clock buffer's input mismatch moves the edge less

* LOCAL NETS
Cl_sel_e_b sel_e_b vss {0.15f*cap_spread}
Cl_sel_o_b sel_o_b vss {0.15f*cap_spread}
Cl_sel_e_t sel_e_t vss {0.15f*cap_spread}
Cl_sel_o_t sel_o_t vss {0.15f*cap_spread}
Cl_mux_a_ps mux_a_ps vss {0.15f*cap_spread}
Cl_mux_a_ns mux_a_ns vss {0.15f*cap_spread}
Cl_mux_c_ps mux_c_ps vss {0.15f*cap_spread}
Cl_mux_c_ns mux_c_ns vss {0.15f*cap_spread}
Cl_mux_b_ps mux_b_ps vss {0.15f*cap_spread}
Cl_mux_b_ns mux_b_ns vss {0.15f*cap_spread}
Cl_mux_d_ps mux_d_ps vss {0.15f*cap_spread}
Cl_mux_d_ns mux_d_ns vss {0.15f*cap_spread}
Cl_even_b even_b vss {0.15f*cap_spread}
Cl_odd_b odd_b vss {0.15f*cap_spread}
Cl_t0_b t0_b vss {0.15f*cap_spread}
Cl_u0e_ps u0e_ps vss {0.15f*cap_spread}
Cl_u0e_ns u0e_ns vss {0.15f*cap_spread}
Cl_u0o_ps u0o_ps vss {0.15f*cap_spread}
Cl_u0o_ns u0o_ns vss {0.15f*cap_spread}
Cl_t1_b t1_b vss {0.15f*cap_spread}
Cl_u1e_ps u1e_ps vss {0.15f*cap_spread}
Cl_u1e_ns u1e_ns vss {0.15f*cap_spread}
Cl_u1o_ps u1o_ps vss {0.15f*cap_spread}
Cl_u1o_ns u1o_ns vss {0.15f*cap_spread}
Cl_t2_b t2_b vss {0.15f*cap_spread}
Cl_u2e_ps u2e_ps vss {0.15f*cap_spread}
Cl_u2e_ns u2e_ns vss {0.15f*cap_spread}
Cl_u2o_ps u2o_ps vss {0.15f*cap_spread}
Cl_u2o_ns u2o_ns vss {0.15f*cap_spread}
Cl_t3_b t3_b vss {0.15f*cap_spread}
Cl_u3e_ps u3e_ps vss {0.15f*cap_spread}
Cl_u3e_ns u3e_ns vss {0.15f*cap_spread}
Cl_u3o_ps u3o_ps vss {0.15f*cap_spread}
Cl_u3o_ns u3o_ns vss {0.15f*cap_spread}
Cl_t4_b t4_b vss {0.15f*cap_spread}
Cl_u4e_ps u4e_ps vss {0.15f*cap_spread}
Cl_u4e_ns u4e_ns vss {0.15f*cap_spread}
Cl_u4o_ps u4o_ps vss {0.15f*cap_spread}
Cl_u4o_ns u4o_ns vss {0.15f*cap_spread}
Cl_t5_b t5_b vss {0.15f*cap_spread}
Cl_u5e_ps u5e_ps vss {0.15f*cap_spread}
Cl_u5e_ns u5e_ns vss {0.15f*cap_spread}
Cl_u5o_ps u5o_ps vss {0.15f*cap_spread}
Cl_u5o_ns u5o_ns vss {0.15f*cap_spread}
Cl_t6_b t6_b vss {0.15f*cap_spread}
Cl_u6e_ps u6e_ps vss {0.15f*cap_spread}
Cl_u6e_ns u6e_ns vss {0.15f*cap_spread}
Cl_u6o_ps u6o_ps vss {0.15f*cap_spread}
Cl_u6o_ns u6o_ns vss {0.15f*cap_spread}
Cl_t7_b t7_b vss {0.15f*cap_spread}
Cl_u7e_ps u7e_ps vss {0.15f*cap_spread}
Cl_u7e_ns u7e_ns vss {0.15f*cap_spread}
Cl_u7o_ps u7o_ps vss {0.15f*cap_spread}
Cl_u7o_ns u7o_ns vss {0.15f*cap_spread}
Cl_t8_b t8_b vss {0.15f*cap_spread}
Cl_u8e_ps u8e_ps vss {0.15f*cap_spread}
Cl_u8e_ns u8e_ns vss {0.15f*cap_spread}
Cl_u8o_ps u8o_ps vss {0.15f*cap_spread}
Cl_u8o_ns u8o_ns vss {0.15f*cap_spread}
Cl_t9_b t9_b vss {0.15f*cap_spread}
Cl_u9e_ps u9e_ps vss {0.15f*cap_spread}
Cl_u9e_ns u9e_ns vss {0.15f*cap_spread}
Cl_u9o_ps u9o_ps vss {0.15f*cap_spread}
Cl_u9o_ns u9o_ns vss {0.15f*cap_spread}
Cl_t10_b t10_b vss {0.15f*cap_spread}
Cl_u10e_ps u10e_ps vss {0.15f*cap_spread}
Cl_u10e_ns u10e_ns vss {0.15f*cap_spread}
Cl_u10o_ps u10o_ps vss {0.15f*cap_spread}
Cl_u10o_ns u10o_ns vss {0.15f*cap_spread}
Cl_t11_b t11_b vss {0.15f*cap_spread}
Cl_u11e_ps u11e_ps vss {0.15f*cap_spread}
Cl_u11e_ns u11e_ns vss {0.15f*cap_spread}
Cl_u11o_ps u11o_ps vss {0.15f*cap_spread}
Cl_u11o_ns u11o_ns vss {0.15f*cap_spread}
Cl_t12_b t12_b vss {0.15f*cap_spread}
Cl_u12e_ps u12e_ps vss {0.15f*cap_spread}
Cl_u12e_ns u12e_ns vss {0.15f*cap_spread}
Cl_u12o_ps u12o_ps vss {0.15f*cap_spread}
Cl_u12o_ns u12o_ns vss {0.15f*cap_spread}
Cl_t13_b t13_b vss {0.15f*cap_spread}
Cl_u13e_ps u13e_ps vss {0.15f*cap_spread}
Cl_u13e_ns u13e_ns vss {0.15f*cap_spread}
Cl_u13o_ps u13o_ps vss {0.15f*cap_spread}
Cl_u13o_ns u13o_ns vss {0.15f*cap_spread}
Cl_t14_b t14_b vss {0.15f*cap_spread}
Cl_u14e_ps u14e_ps vss {0.15f*cap_spread}
Cl_u14e_ns u14e_ns vss {0.15f*cap_spread}
Cl_u14o_ps u14o_ps vss {0.15f*cap_spread}
Cl_u14o_ns u14o_ns vss {0.15f*cap_spread}
Cl_t15_b t15_b vss {0.15f*cap_spread}
Cl_u15e_ps u15e_ps vss {0.15f*cap_spread}
Cl_u15e_ns u15e_ns vss {0.15f*cap_spread}
Cl_u15o_ps u15o_ps vss {0.15f*cap_spread}
Cl_u15o_ns u15o_ns vss {0.15f*cap_spread}
Cl_mix mix vss {0.15f*cap_spread}
Cl_mix_b mix_b vss {0.15f*cap_spread}

.ends rx_pi
