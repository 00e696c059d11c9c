.subckt rx_dff d clk q vdd vss

* CLOCK PHASES
Nclkb_p clkb clk vdd vdd pmos_lvt l=21n nfin=2 $ one-inverter clock pin, the equal pin that every demux clock input counts
Nclkb_n clkb clk vss vss nmos_lvt l=21n nfin=2 $ same size as the pull-up, the p and n devices are close in strength on this kit
Nclki_p clki clkb vdd vdd pmos_lvt l=21n nfin=2 $ drives three gates with a fast edge
Nclki_n clki clkb vss vss nmos_lvt l=21n nfin=2 $ matches the pull-up

* INPUT
Nin_p dn d vdd vdd pmos_lvt l=21n nfin=2 $ isolates the master from the d route and the sampler latch
Nin_n dn d vss vss nmos_lvt l=21n nfin=2 $ matches the pull-up

* MASTER, OPEN WHILE CLK IS LOW
Ntm_n dn clkb m vss nmos_lvt l=21n nfin=2 $ full transmission gate, two fins to keep setup short
Ntm_p dn clki m vdd pmos_lvt l=21n nfin=2 $ passes the high level
Nm_p mb m vdd vdd pmos_lvt l=21n nfin=2 $ drives the slave gate and the keeper
Nm_n mb m vss vss nmos_lvt l=21n nfin=2 $ matches the pull-up
Nkm_p1 km_p mb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin so the input gate overrides it
Nkm_p2 m clkb km_p vdd pmos_lvt l=21n nfin=1 $ keeper enable, on while clk is high
Nkm_n2 m clki km_n vss nmos_lvt l=21n nfin=1 $ keeper enable, on while clk is high
Nkm_n1 km_n mb vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin so the input gate overrides it

* SLAVE, OPEN WHILE CLK IS HIGH
Nts_n mb clki s vss nmos_lvt l=21n nfin=2 $ two fins for a short clock to q
Nts_p mb clkb s vdd pmos_lvt l=21n nfin=2 $ passes the high level
Ns_p sb s vdd vdd pmos_lvt l=21n nfin=2 $ drives the output stage and the keeper
Ns_n sb s vss vss nmos_lvt l=21n nfin=2 $ matches the pull-up
Nks_p1 ks_p sb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin so the master overrides it
Nks_p2 s clki ks_p vdd pmos_lvt l=21n nfin=1 $ keeper enable, on while clk is low
Nks_n2 s clkb ks_n vss nmos_lvt l=21n nfin=1 $ keeper enable, on while clk is low
Nks_n1 ks_n sb vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin so the master overrides it

* OUTPUT
Nout_p q sb vdd vdd pmos_lvt l=21n nfin=4 $ four fins drive a 50 um route or eight clock pins
Nout_n q sb vss vss nmos_lvt l=21n nfin=4 $ matches the pull-up

* LOCAL NETS
Cclkb clkb vss {0.15f*cap_spread}
Cclki clki vss {0.15f*cap_spread}
Cdn dn vss {0.15f*cap_spread}
Cm m vss {0.15f*cap_spread}
Cmb mb vss {0.15f*cap_spread}
Ckm_p km_p vss {0.15f*cap_spread}
Ckm_n km_n vss {0.15f*cap_spread}
Cs s vss {0.15f*cap_spread}
Csb sb vss {0.15f*cap_spread}
Cks_p ks_p vss {0.15f*cap_spread}
Cks_n ks_n vss {0.15f*cap_spread}
.ends rx_dff
