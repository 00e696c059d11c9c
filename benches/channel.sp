Channel differential insertion loss at 8 GHz, pads excluded
.include $ROOT/benches/parts/channel_rlgc.sp

* 50 OHM PER SIDE AT BOTH PORTS
Vsource_p source_p 0 dc 0 ac 1
Vsource_n source_n 0 dc 0 ac -1
Rsource_p source_p in_p 50
Rsource_n source_n in_n 50
Xchannel in_p in_n out_p out_n rx_channel
Rload_p out_p 0 50
Rload_n out_n 0 50

.ac lin 1 8e9 8e9

* Sdd21 by vectors, because .meas in ngspice takes no differential vm()
.control
run
let loss_db = -db(2*(v(out_p)-v(out_n))/(v(source_p)-v(source_n)))
print loss_db
.endc

.end
