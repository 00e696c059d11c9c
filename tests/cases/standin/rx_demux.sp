* Behavioural stand-in, used only to close the lane before the transistor blocks
.subckt rx_demux q_d0 q_e90 q_d180 q_e270 ck_d0 ck_e90 ck_d180 ck_e270 data0 data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_beat vdd vss
Aadc [q_d0 q_e90 q_d180 q_e270 ck_d0 ck_e90 ck_d180 ck_e270] [a0 a90 a180 a270 c0 c90 c180 c270] adc_std
Azero zero pulllow
Ar0a a0 c270 zero zero r0a r0a_b dff_std
Ar0b r0a c180 zero zero r0b r0b_b dff_std
Ar0c r0b c0 zero zero s0_0 s0_0_b dff_std
Ar90a a90 c0 zero zero r90a r90a_b dff_std
Ar90b r90a c0 zero zero s90_0 s90_0_b dff_std
Ar180a a180 c90 zero zero r180a r180a_b dff_std
Ar180b r180a c0 zero zero s180_0 s180_0_b dff_std
Ar270a a270 c180 zero zero r270a r270a_b dff_std
Ar270b r270a c0 zero zero s270_0 s270_0_b dff_std
Ash0_1 s0_0 c0 zero zero s0_1 s0_1_b dff_std
Ash0_2 s0_1 c0 zero zero s0_2 s0_2_b dff_std
Ash0_3 s0_2 c0 zero zero s0_3 s0_3_b dff_std
Ash90_1 s90_0 c0 zero zero s90_1 s90_1_b dff_std
Ash90_2 s90_1 c0 zero zero s90_2 s90_2_b dff_std
Ash90_3 s90_2 c0 zero zero s90_3 s90_3_b dff_std
Ash180_1 s180_0 c0 zero zero s180_1 s180_1_b dff_std
Ash180_2 s180_1 c0 zero zero s180_2 s180_2_b dff_std
Ash180_3 s180_2 c0 zero zero s180_3 s180_3_b dff_std
Ash270_1 s270_0 c0 zero zero s270_1 s270_1_b dff_std
Ash270_2 s270_1 c0 zero zero s270_2 s270_2_b dff_std
Ash270_3 s270_2 c0 zero zero s270_3 s270_3_b dff_std
Ainv c0 c0b inv_std
Adiv c0b beat div4
Ainvb beat beatb inv_std
Acap0_0 s0_0 beat zero zero p0_0 p0_0_b dff_std
Aout0_0 p0_0 beatb zero zero o0_0 o0_0_b dff_std
Acap0_1 s0_1 beat zero zero p0_1 p0_1_b dff_std
Aout0_1 p0_1 beatb zero zero o0_1 o0_1_b dff_std
Acap0_2 s0_2 beat zero zero p0_2 p0_2_b dff_std
Aout0_2 p0_2 beatb zero zero o0_2 o0_2_b dff_std
Acap0_3 s0_3 beat zero zero p0_3 p0_3_b dff_std
Aout0_3 p0_3 beatb zero zero o0_3 o0_3_b dff_std
Acap90_0 s90_0 beat zero zero p90_0 p90_0_b dff_std
Aout90_0 p90_0 beatb zero zero o90_0 o90_0_b dff_std
Acap90_1 s90_1 beat zero zero p90_1 p90_1_b dff_std
Aout90_1 p90_1 beatb zero zero o90_1 o90_1_b dff_std
Acap90_2 s90_2 beat zero zero p90_2 p90_2_b dff_std
Aout90_2 p90_2 beatb zero zero o90_2 o90_2_b dff_std
Acap90_3 s90_3 beat zero zero p90_3 p90_3_b dff_std
Aout90_3 p90_3 beatb zero zero o90_3 o90_3_b dff_std
Acap180_0 s180_0 beat zero zero p180_0 p180_0_b dff_std
Aout180_0 p180_0 beatb zero zero o180_0 o180_0_b dff_std
Acap180_1 s180_1 beat zero zero p180_1 p180_1_b dff_std
Aout180_1 p180_1 beatb zero zero o180_1 o180_1_b dff_std
Acap180_2 s180_2 beat zero zero p180_2 p180_2_b dff_std
Aout180_2 p180_2 beatb zero zero o180_2 o180_2_b dff_std
Acap180_3 s180_3 beat zero zero p180_3 p180_3_b dff_std
Aout180_3 p180_3 beatb zero zero o180_3 o180_3_b dff_std
Acap270_0 s270_0 beat zero zero p270_0 p270_0_b dff_std
Aout270_0 p270_0 beatb zero zero o270_0 o270_0_b dff_std
Acap270_1 s270_1 beat zero zero p270_1 p270_1_b dff_std
Aout270_1 p270_1 beatb zero zero o270_1 o270_1_b dff_std
Acap270_2 s270_2 beat zero zero p270_2 p270_2_b dff_std
Aout270_2 p270_2 beatb zero zero o270_2 o270_2_b dff_std
Acap270_3 s270_3 beat zero zero p270_3 p270_3_b dff_std
Aout270_3 p270_3 beatb zero zero o270_3 o270_3_b dff_std
Adac [o0_3 o180_3 o0_2 o180_2 o0_1 o180_1 o0_0 o180_0 o90_3 o270_3 o90_2 o270_2 o90_1 o270_1 o90_0 o270_0 beat] [data0 data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk_beat] dac_std
.model pulllow d_pulldown
.model inv_std d_inverter(rise_delay=2e-12 fall_delay=2e-12)
.model div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=5e-12 fall_delay=5e-12)
.model adc_std adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model dac_std dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model dff_std d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.ends rx_demux
