.subckt rx_clkbuf in out vdd vss

* INPUT STAGE
Nin_n mid in vss vss nmos_lvt l=21n nfin=16 $ 16 fins: a fanout of three into the 48-fin output stage, which keeps the mid edge near 10 ps at ss_hot, and a quarter of the threshold variance of 4 fins
Nin_p mid in vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: a fanout of three into the 48-fin output stage, which keeps the mid edge near 10 ps at ss_hot, and a quarter of the threshold variance of 4 fins

* SAMPLER DRIVER
* The 25 um route with doubled wires sets the sampler pin edge, so the stage is sized to leave
* little of its own resistance in series with it: 16 fins left that pin at 17-82% of vdd at ss_hot.
Nout_n out mid vss vss nmos_lvt l=21n nfin=48 $ 48 fins: the sampler pin swings 8-94% of vdd in 34 ps at ss_hot with doubled clock wires, no slower than 16 fins gave at scale 1
Nout_p out mid vdd vdd pmos_lvt l=21n nfin=48 $ 48 fins: the sampler pin swings 8-94% of vdd in 34 ps at ss_hot with doubled clock wires, no slower than 16 fins gave at scale 1

* LOCAL NETS
Cmid mid vss {0.15f*cap_spread}

.ends rx_clkbuf
