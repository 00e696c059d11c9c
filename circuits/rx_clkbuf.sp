.subckt rx_clkbuf in out vdd vss

* INPUT STAGE
Nin_n mid in vss vss nmos_lvt l=21n nfin=8 $ 8 fins: a sharp edge into the 16-fin output stage, and half the threshold variance of 4 fins
Nin_p mid in vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: a sharp edge into the 16-fin output stage, and half the threshold variance of 4 fins

* SAMPLER DRIVER
Nout_n out mid vss vss nmos_lvt l=21n nfin=16 $ 16 fins: rises 20-80% in 22 ps at tt and 33 ps at ss_hot at the sampler pin, through the 25 um route and the demux clock pins
Nout_p out mid vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: rises 20-80% in 22 ps at tt and 33 ps at ss_hot at the sampler pin, through the 25 um route and the demux clock pins

* LOCAL NETS
Cmid mid vss {0.15f*cap_spread}

.ends rx_clkbuf
