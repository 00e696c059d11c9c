.subckt rx_clkpin clk vdd vss

* CLOCK INVERTER
Nclkb_p clkb clk vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: same as rx_dff
Nclkb_n clkb clk vss vss nmos_lvt l=21n nfin=2 $ 2 fins: same as rx_dff

* MASTER CLOCKED DEVICES
* An idle flop holds d low, so its master's n data device is on and ties mn to vss, and its
* p data device is off and leaves mp to the clocked device alone.
Nm_pc m clk mp vdd pmos_lvt l=21n nfin=5 $ 5 fins: same as rx_dff
Nm_nc m clkb vss vss nmos_lvt l=21n nfin=3 $ 3 fins: same as rx_dff

* SLAVE CLOCKED DEVICES
* The idle master holds m low, so the slave's p data device is on and ties sp to vdd, and
* its n data device is off and leaves sn to the clocked device alone.
Ns_pc s clkb vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: same as rx_dff
Ns_nc s clk sn vss nmos_lvt l=21n nfin=2 $ 2 fins: same as rx_dff

* LOCAL NETS
Cclkb clkb vss {0.15f*cap_spread} $ same as rx_dff
Cmp mp vss {0.15f*cap_spread} $ same as rx_dff
Cm m vss {0.15f*cap_spread} $ same as rx_dff
Csn sn vss {0.15f*cap_spread} $ same as rx_dff
Cs s vss {0.15f*cap_spread} $ same as rx_dff
.ends rx_clkpin
