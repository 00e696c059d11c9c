* Behavioural stand-in, used only to close the lane before the transistor blocks
.subckt rx_term pad_p pad_n vcm vdd vss
Cpp pad_p vss 150f
Cpn pad_n vss 150f
Rp pad_p vcm 50
Rn pad_n vcm 50
Cvcm vcm vss 1p
Rtop vdd vcm 5k
Rbot vcm vss 15k
.ends rx_term
