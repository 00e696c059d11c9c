.subckt rx_dff d clk q vdd vss

* INPUT
Nin_p dn d vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: isolates the master from the route and the sampler latch
Nin_n dn d vss vss nmos_lvt l=21n nfin=2 $ 2 fins: matches the pull-up

* CLOCK PIN
Nclkb_p clkb clk vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: the pin that every demux clock input counts
Nclkb_n clkb clk vss vss nmos_lvt l=21n nfin=2 $ 2 fins: matches the pull-up

* MASTER, OPEN WHILE CLK IS LOW
* Clocked inverters hold their nodes dynamically for half a period, which is at most 250 ps
* here (the beat capture), so the stages need no keepers.
Nm_pd mp dn vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: the rising master node sets the setup at ss_hot
Nm_pc m clk mp vdd pmos_lvt l=21n nfin=5 $ 5 fins: in series with the data device
Nm_nc m clkb mn vss nmos_lvt l=21n nfin=3 $ 3 fins: in series with the data device
Nm_nd mn dn vss vss nmos_lvt l=21n nfin=3 $ 3 fins: short setup at ss_cold

* SLAVE, OPEN WHILE CLK IS HIGH
Ns_pd sp m vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: short clock to q
Ns_pc s clkb sp vdd pmos_lvt l=21n nfin=2 $ 2 fins: in series with the data device
Ns_nc s clk sn vss nmos_lvt l=21n nfin=2 $ 2 fins: in series with the data device
Ns_nd sn m vss vss nmos_lvt l=21n nfin=2 $ 2 fins: short clock to q

* OUTPUT
Nout_p q s vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: drives a 50 um route or the next stage
Nout_n q s vss vss nmos_lvt l=21n nfin=4 $ 4 fins: matches the pull-up

* LOCAL NETS
Cdn dn vss {0.15f*cap_spread}
Cclkb clkb vss {0.15f*cap_spread}
Cmp mp vss {0.15f*cap_spread}
Cmn mn vss {0.15f*cap_spread}
Cm m vss {0.15f*cap_spread}
Csp sp vss {0.15f*cap_spread}
Csn sn vss {0.15f*cap_spread}
Cs s vss {0.15f*cap_spread}
.ends rx_dff
