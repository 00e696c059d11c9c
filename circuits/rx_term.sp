.subckt rx_term pad_p pad_n vcm vdd vss

* PAD AND ESD
Cpad_p pad_p vss {150f*cap_spread}
Cpad_n pad_n vss {150f*cap_spread}

* TERMINATION
Rterm_p pad_p vcm {50*res_spread}
Rterm_n pad_n vcm {50*res_spread}
Cvcm vcm vss {1p*cap_spread}

* COMMON MODE
* The divider puts vcm at 0.83 vdd, so the buffer tail keeps its saturation margin at ss_cold.
Rtop vdd vcm {2k*res_spread}
Rbottom vcm vss {9.8k*res_spread}
.ends rx_term
