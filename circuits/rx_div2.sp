.subckt rx_div2 clk q qb vdd vss

* CLOCK PIN
Nclkb_p clkb clk vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: same pin as rx_dff
Nclkb_n clkb clk vss vss nmos_lvt l=21n nfin=2 $ 2 fins: matches the pull-up

* MASTER, OPEN WHILE CLK IS LOW
Nm_pd mp q vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: same stage as rx_dff
Nm_pc m clk mp vdd pmos_lvt l=21n nfin=5 $ 5 fins: same clock pin as rx_dff
Nm_nc m clkb mn vss nmos_lvt l=21n nfin=3 $ 3 fins: in series with the data device
Nm_nd mn q vss vss nmos_lvt l=21n nfin=3 $ 3 fins: same stage as rx_dff

* SLAVE, OPEN WHILE CLK IS HIGH
Ns_pd sp m vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: short clock to q
Ns_pc s clkb sp vdd pmos_lvt l=21n nfin=2 $ 2 fins: in series with the data device
Ns_nc s clk sn vss nmos_lvt l=21n nfin=2 $ 2 fins: in series with the data device
Ns_nd sn m vss vss nmos_lvt l=21n nfin=2 $ 2 fins: short clock to q

* OUTPUTS
* q closes the loop (three inversions, so the state toggles each rising edge) and clocks
* sixteen capture flops; qb drives the beat clock route.
Nq_p q s vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: 16 flop clock pins with a sharp edge
Nq_n q s vss vss nmos_lvt l=21n nfin=8 $ 8 fins: matches the pull-up
Nqb_p qb q vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: drives the 50 um beat clock route
Nqb_n qb q vss vss nmos_lvt l=21n nfin=4 $ 4 fins: matches the pull-up

* LOCAL NETS
Cclkb clkb vss {0.15f*cap_spread}
Cmp mp vss {0.15f*cap_spread}
Cmn mn vss {0.15f*cap_spread}
Cm m vss {0.15f*cap_spread}
Csp sp vss {0.15f*cap_spread}
Csn sn vss {0.15f*cap_spread}
Cs s vss {0.15f*cap_spread}
.ends rx_div2
