* Behavioural stand-in, used only to close the lane before the transistor blocks
.subckt rx_pi ph_a ph_b ph_c ph_d sel_e sel_o t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 clk_out vdd vss
Bodd count vss V = (v(t0)+v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)+v(t11)+v(t12)+v(t13)+v(t14)+v(t15))/(16*v(vdd))
Beven even vss V = v(sel_e) > v(vdd)/2 ? v(ph_c) : v(ph_a)
Bodds odd vss V = v(sel_o) > v(vdd)/2 ? v(ph_d) : v(ph_b)
Bmix mixs vss V = v(count)*v(odd) + (1-v(count))*v(even)
Rmix mixs mix 1k
Cmix mix vss 20f
Bout clk_out vss V = v(vdd)/2*(1+tanh(12*(v(mix)-v(vdd)/2)))
.ends rx_pi
