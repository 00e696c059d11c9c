.subckt rx_clkbuf in out vdd vss

* INPUT STAGE
Nin_n mid in vss vss nmos_lvt l=21n nfin=4 $ 4 fins: drives the 16-fin output stage with a sharp edge
Nin_p mid in vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: drives the 16-fin output stage with a sharp edge

* SAMPLER DRIVER
Nout_n out mid vss vss nmos_lvt l=21n nfin=16 $ 16 fins: edge under 15 ps through the 25 um route into the clock pins
Nout_p out mid vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: edge under 15 ps through the 25 um route into the clock pins

* LOCAL NETS
Cmid mid vss {0.15f*cap_spread}

.ends rx_clkbuf
