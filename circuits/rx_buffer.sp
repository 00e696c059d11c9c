.subckt rx_buffer in_p in_n out_p out_n cal_en vdd vss

* LOADS AND PAIR
Rload_p vdd out_p {360*res_spread} $ 360 ohm: 24 GHz at ss_hot with the 16-fin sampler load
Rload_n vdd out_n {360*res_spread} $ 360 ohm: 24 GHz at ss_hot with the 16-fin sampler load
* The pair is wider than its current needs, so it runs at a low current density and a high
* gm/I. At the same tail current and load that gave a gain of 2.25 against 1.75 at ss_hot for
* 24.1 GHz against 24.6, and the 12 mV threshold offset costs less of the eye's width.
Npair_p out_n in_p tail vss nmos_lvt l=21n nfin=168 $ 168 fins: gain 2.25 at ss_hot, offset sigma 1.2 mV
Npair_n out_p in_n tail vss nmos_lvt l=21n nfin=168 $ 168 fins: gain 2.25 at ss_hot, offset sigma 1.2 mV
Ntail tail bias vss vss nmos_lvt l=21n nfin=96 $ 96 fins: 8 to 1 mirror, saturated at ss_cold

* BIAS
Rbias vdd bias {2200*res_spread} $ 2.2 kohm: 1 mA tail at tt
Nbias bias bias vss vss nmos_lvt l=21n nfin=12 $ 12 fins: 0.13 mA reference at tt

* GATE SHORT FOR OFFSET TRIM
Ncal_n in_p cal_en in_n vss nmos_lvt l=21n nfin=2 $ 2 fins: helps only near ff, gates sit high
Ncal_p in_p cal_b in_n vdd pmos_lvt l=21n nfin=16 $ 16 fins: light gate load when off
Ninv_n cal_b cal_en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static level
Ninv_p cal_b cal_en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static level

Ctail tail vss {0.15f*cap_spread}
Cbias bias vss {0.15f*cap_spread}
Ccal_b cal_b vss {0.15f*cap_spread}
.ends rx_buffer
