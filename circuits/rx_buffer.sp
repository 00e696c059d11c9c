.subckt rx_buffer in_p in_n out_p out_n cal_en vdd vss

* LOADS AND PAIR
* The gain is gm times Rload, and the bias below holds gm at a fixed multiple of 1/Rbias, so
* the gain is a ratio of like resistors: 1.84 at ss_hot to 2.35 at ff_cold.
* With the gain set by the bias, the pair's size trades offset against swing. More fins give
* less offset and a wider model eye, but less tail current, so the stage limits sooner. At
* gains of 1.8 to 2.0 at ss_hot, 96, 120, 144 and 168 fins gave offset sigmas of 1.58, 1.41,
* 1.29 and 1.20 mV and model eye widths at ss_hot of 0.444, 0.484, 0.497 and 0.513 UI. With
* 120 fins the model's eye for the lane's pattern stood 34% above the transistors' at tt
* against a 20% row, and 168 fins limited below the pulse's peak. 64 fins took the tail out
* of saturation at ss_hot.
Rload_p vdd out_p {360*res_spread} $ 360 ohm: 24 GHz at ss_hot with the 16-fin sampler load
Rload_n vdd out_n {360*res_spread} $ 360 ohm: 24 GHz at ss_hot with the 16-fin sampler load
Npair_p out_n in_p tail vss nmos_lvt l=21n nfin=96 $ 96 fins: offset sigma 1.6 mV, the fewest that keep the tail saturated
Npair_n out_p in_n tail vss nmos_lvt l=21n nfin=96 $ 96 fins: offset sigma 1.6 mV, the fewest that keep the tail saturated
Ntail tail nbias vss vss nmos_lvt l=21n nfin=192 $ 192 fins: the pair's current density, 6 times Nref

* CONSTANT-GM BIAS
* Nref and Nwide carry the same current at densities four to one, so the drop across Rbias fixes
* gm of Nref at about 1/Rbias. Nref runs at the pair's current density, so the pair's gm is a
* fixed multiple of it. The drop across Rbias is only 57 to 69 mV, so threshold mismatch in
* the bias moves the tail current. Over the 16 named seeds at ff_cold, 8-fin bias devices
* gave a gain of 1.76 to 2.70 (12.8% sigma), and four times the fins 2.09 to 2.55 (6.3%) for
* 0.15 mW more.
Nmirror nbias pbias vdd vdd pmos_lvt l=21n nfin=32 $ 32 fins: mismatch, see above
Ndiode pbias pbias vdd vdd pmos_lvt l=21n nfin=32 $ 32 fins: mismatch, see above
Nref nbias nbias vss vss nmos_lvt l=21n nfin=32 $ 32 fins: 0.14 mA at tt, 1.9 mV of mismatch
Nwide pbias nbias degen vss nmos_lvt l=21n nfin=128 $ 128 fins: four times Nref
Rbias degen vss {475*res_spread} $ 475 ohm: gain 2.14 at tt

* START-UP
* Nkick pulls the mirror on until Nref conducts. Forced to zero current at full supply, the
* bias left that state on leakage alone in 0.2 to 3.9 ns over the four corners, and in under
* 0.13 ns with Nkick.
Rstart vdd kick {100k*res_spread} $ 100 kohm: 7 uA at tt
Nsense kick nbias vss vss nmos_lvt l=21n nfin=4 $ 4 fins: holds kick near vss once biased
Nkick pbias kick nbias vss nmos_lvt l=21n nfin=1 $ 1 fin: off once biased

* GATE SHORT FOR OFFSET TRIM
Ncal_n in_p cal_en in_n vss nmos_lvt l=21n nfin=2 $ 2 fins: helps only near ff, gates sit high
Ncal_p in_p cal_b in_n vdd pmos_lvt l=21n nfin=16 $ 16 fins: light gate load when off
Ninv_n cal_b cal_en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static level
Ninv_p cal_b cal_en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static level

Ctail tail vss {0.15f*cap_spread}
Cnbias nbias vss {0.15f*cap_spread}
Cpbias pbias vss {0.15f*cap_spread}
Cdegen degen vss {0.15f*cap_spread}
Ckick kick vss {0.15f*cap_spread}
Ccal_b cal_b vss {0.15f*cap_spread}
.ends rx_buffer
