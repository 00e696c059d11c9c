* Behavioural stand-in, used only to close the lane before the transistor blocks
.subckt rx_clkbuf in out vdd vss
Bout x vss V = v(vdd)/2*(1+tanh(12*(v(in)-v(vdd)/2)))
Rout x out 100
Cout out vss 2f
.ends rx_clkbuf
