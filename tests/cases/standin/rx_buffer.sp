* Behavioural stand-in, used only to close the lane before the transistor blocks
.subckt rx_buffer in_p in_n out_p out_n cal_en vdd vss
Bp xp vss V = 0.45 + 1.0*tanh(2*(v(in_p)-v(in_n)))/2
Bn xn vss V = 0.45 - 1.0*tanh(2*(v(in_p)-v(in_n)))/2
Rp xp out_p 100
Rn xn out_n 100
Cp out_p vss 40f
Cn out_n vss 40f
.ends rx_buffer
