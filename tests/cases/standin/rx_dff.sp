* Behavioural stand-in, used only to close the lane before the transistor blocks
.subckt rx_dff d clk q vdd vss
Aadc [d clk] [dd dclk] adc_std
Aff dd dclk zero zero dq dqb dff_std
Adac [dq] [q] dac_std
Azero zero pulllow
.model pulllow d_pulldown
.model adc_std adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model dac_std dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model dff_std d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.ends rx_dff
