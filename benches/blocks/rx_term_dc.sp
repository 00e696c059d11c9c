rx_term common mode, differential impedance and power
Vdd vdd 0 {vdd}
Vtest pad_p pad_n dc 0 ac 1
Xterm pad_p pad_n vcm vdd 0 rx_term

.control
op
let vcm_v = v(vcm)
let power_mw = -i(Vdd) * vdd * 1e3
echo "vcm_v = $&vcm_v"
echo "term_power_mw = $&power_mw"

ac dec 20 1e5 1e10
let impedance = mag(1 / vtest#branch)
meas ac z_diff_dc_ohm find impedance at=1e6
meas ac z_diff_8ghz_ohm find impedance at=8e9
.endc
.end
