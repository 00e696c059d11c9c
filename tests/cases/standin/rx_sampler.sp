* Behavioural stand-in, used only to close the lane before the transistor blocks
.subckt rx_sampler in_p in_n clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q vdd vss
Bdiff diff vss V = 0.35 + 10*(v(in_p)-v(in_n))
Aadc [diff clk] [ddig dclk] adc_std
Aff ddig dclk zero zero dq dqb dff_std
Adac [dq] [qs] dac_std
Rq qs q 200
Cq q vss 1f
.model adc_std adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model dac_std dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model dff_std d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Azero zero pulllow
.model pulllow d_pulldown
.ends rx_sampler
