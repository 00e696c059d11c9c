.subckt rx_sampler in_p in_n clk trim5 trim4 trim3 trim2 trim1 trim0 q vdd vss

* STRONGARM
Ntail tail clk vss vss nmos_lvt l=21n nfin=16 $ 16 fins: pair current set by the clock edge
Nin_p int_p in_p tail vss nmos_lvt l=21n nfin=12 $ 12 fins: pair offset sigma 4.3 mV
Nin_n int_n in_n tail vss nmos_lvt l=21n nfin=12 $ 12 fins: pair offset sigma 4.3 mV
Nlatch_p out_n out_p int_p vss nmos_lvt l=21n nfin=6 $ 6 fins: regeneration gm
Nlatch_n out_p out_n int_n vss nmos_lvt l=21n nfin=6 $ 6 fins: regeneration gm
Nplatch_p out_n out_p vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: restores the winning side
Nplatch_n out_p out_n vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: restores the winning side

* PRECHARGE
Nppre_out_n out_n clk vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: reset within 40 ps at ss_cold
Nppre_out_p out_p clk vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: reset within 40 ps at ss_cold
Nppre_int_n int_n clk vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: reset of the integrating node
Nppre_int_p int_p clk vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: reset of the integrating node

* OUTPUT BUFFERS
* Two inverters keep the SR latch's Miller charge off out_p and out_n. Driven directly, the
* side that must flip the latch regenerated slower, which gave the comparator a hysteresis of
* more than 6 mV at ss_cold.
Nbuf1n_p mid_p out_p vss vss nmos_lvt l=21n nfin=1 $ 1 fin: light, equal load on each output
Nbuf1p_p mid_p out_p vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: light, equal load on each output
Nbuf2n_p reset_b mid_p vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives one NAND input
Nbuf2p_p reset_b mid_p vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives one NAND input
Nbuf1n_n mid_n out_n vss vss nmos_lvt l=21n nfin=1 $ 1 fin: light, equal load on each output
Nbuf1p_n mid_n out_n vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: light, equal load on each output
Nbuf2n_n set_b mid_n vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives one NAND input
Nbuf2p_n set_b mid_n vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives one NAND input

* NAND SR LATCH
* out_n falls when in_p wins, and its buffered copy set_b sets q.
Npnand_q_a q set_b vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the retiming flop
Npnand_q_b q qb vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the retiming flop
Nnand_q_a q set_b q_mid vss nmos_lvt l=21n nfin=3 $ 3 fins: series pair matches the pull-up
Nnand_q_b q_mid qb vss vss nmos_lvt l=21n nfin=3 $ 3 fins: series pair matches the pull-up
Npnand_qb_a qb reset_b vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: mirror of the q side
Npnand_qb_b qb q vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: mirror of the q side
Nnand_qb_a qb reset_b qb_mid vss nmos_lvt l=21n nfin=3 $ 3 fins: mirror of the q side
Nnand_qb_b qb_mid q vss vss nmos_lvt l=21n nfin=3 $ 3 fins: mirror of the q side

* TRIM CAPACITORS
* Sign 1 loads int_p, the node that in_p discharges, which slows that side and raises the
* threshold. Each capacitor reaches vss through two series switches, one for its magnitude bit
* and one for the sign, so no decoding gates are needed. An off capacitor still reaches vss
* through the switch's drain capacitance and the local net, so the small ones move the
* threshold by less than their share; the values are set from the trim bench, not in a
* binary ratio.
Nup_sign_b sign_b trim5 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static level
Ndown_sign_b sign_b trim5 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static level
Ctrim_p4 int_p plate_p4 {1.45f*cap_spread}
Nbit_p4 plate_p4 trim4 mid_p4 vss nmos_lvt l=21n nfin=6 $ 6 fins: about 6 kohm.fF, settled well within the integration
Nsign_p4 mid_p4 trim5 vss vss nmos_lvt l=21n nfin=6 $ 6 fins: in series with the bit switch
Ctrim_n4 int_n plate_n4 {1.45f*cap_spread}
Nbit_n4 plate_n4 trim4 mid_n4 vss nmos_lvt l=21n nfin=6 $ 6 fins: about 6 kohm.fF, settled well within the integration
Nsign_n4 mid_n4 sign_b vss vss nmos_lvt l=21n nfin=6 $ 6 fins: in series with the bit switch
Ctrim_p3 int_p plate_p3 {0.78f*cap_spread}
Nbit_p3 plate_p3 trim3 mid_p3 vss nmos_lvt l=21n nfin=3 $ 3 fins: about 6 kohm.fF, settled well within the integration
Nsign_p3 mid_p3 trim5 vss vss nmos_lvt l=21n nfin=3 $ 3 fins: in series with the bit switch
Ctrim_n3 int_n plate_n3 {0.78f*cap_spread}
Nbit_n3 plate_n3 trim3 mid_n3 vss nmos_lvt l=21n nfin=3 $ 3 fins: about 6 kohm.fF, settled well within the integration
Nsign_n3 mid_n3 sign_b vss vss nmos_lvt l=21n nfin=3 $ 3 fins: in series with the bit switch
Ctrim_p2 int_p plate_p2 {0.47f*cap_spread}
Nbit_p2 plate_p2 trim2 mid_p2 vss nmos_lvt l=21n nfin=2 $ 2 fins: about 6 kohm.fF, settled well within the integration
Nsign_p2 mid_p2 trim5 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: in series with the bit switch
Ctrim_n2 int_n plate_n2 {0.47f*cap_spread}
Nbit_n2 plate_n2 trim2 mid_n2 vss nmos_lvt l=21n nfin=2 $ 2 fins: about 6 kohm.fF, settled well within the integration
Nsign_n2 mid_n2 sign_b vss vss nmos_lvt l=21n nfin=2 $ 2 fins: in series with the bit switch
Ctrim_p1 int_p plate_p1 {0.31f*cap_spread}
Nbit_p1 plate_p1 trim1 mid_p1 vss nmos_lvt l=21n nfin=1 $ 1 fin: about 6 kohm.fF, settled well within the integration
Nsign_p1 mid_p1 trim5 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: in series with the bit switch
Ctrim_n1 int_n plate_n1 {0.31f*cap_spread}
Nbit_n1 plate_n1 trim1 mid_n1 vss nmos_lvt l=21n nfin=1 $ 1 fin: about 6 kohm.fF, settled well within the integration
Nsign_n1 mid_n1 sign_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: in series with the bit switch
Ctrim_p0 int_p plate_p0 {0.2f*cap_spread}
Nbit_p0 plate_p0 trim0 mid_p0 vss nmos_lvt l=21n nfin=1 $ 1 fin: about 6 kohm.fF, settled well within the integration
Nsign_p0 mid_p0 trim5 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: in series with the bit switch
Ctrim_n0 int_n plate_n0 {0.2f*cap_spread}
Nbit_n0 plate_n0 trim0 mid_n0 vss nmos_lvt l=21n nfin=1 $ 1 fin: about 6 kohm.fF, settled well within the integration
Nsign_n0 mid_n0 sign_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: in series with the bit switch

* LOCAL NETS
Ctail tail vss {0.15f*cap_spread}
Cint_p int_p vss {0.15f*cap_spread}
Cint_n int_n vss {0.15f*cap_spread}
Cout_p out_p vss {0.15f*cap_spread}
Cout_n out_n vss {0.15f*cap_spread}
Cqb qb vss {0.15f*cap_spread}
Cmid_p mid_p vss {0.15f*cap_spread}
Cmid_n mid_n vss {0.15f*cap_spread}
Creset_b reset_b vss {0.15f*cap_spread}
Cset_b set_b vss {0.15f*cap_spread}
Cq_mid q_mid vss {0.15f*cap_spread}
Cqb_mid qb_mid vss {0.15f*cap_spread}
Csign_b sign_b vss {0.15f*cap_spread}
Cplate_p0 plate_p0 vss {0.15f*cap_spread}
Cmid_p0 mid_p0 vss {0.15f*cap_spread}
Cplate_n0 plate_n0 vss {0.15f*cap_spread}
Cmid_n0 mid_n0 vss {0.15f*cap_spread}
Cplate_p1 plate_p1 vss {0.15f*cap_spread}
Cmid_p1 mid_p1 vss {0.15f*cap_spread}
Cplate_n1 plate_n1 vss {0.15f*cap_spread}
Cmid_n1 mid_n1 vss {0.15f*cap_spread}
Cplate_p2 plate_p2 vss {0.15f*cap_spread}
Cmid_p2 mid_p2 vss {0.15f*cap_spread}
Cplate_n2 plate_n2 vss {0.15f*cap_spread}
Cmid_n2 mid_n2 vss {0.15f*cap_spread}
Cplate_p3 plate_p3 vss {0.15f*cap_spread}
Cmid_p3 mid_p3 vss {0.15f*cap_spread}
Cplate_n3 plate_n3 vss {0.15f*cap_spread}
Cmid_n3 mid_n3 vss {0.15f*cap_spread}
Cplate_p4 plate_p4 vss {0.15f*cap_spread}
Cmid_p4 mid_p4 vss {0.15f*cap_spread}
Cplate_n4 plate_n4 vss {0.15f*cap_spread}
Cmid_n4 mid_n4 vss {0.15f*cap_spread}
.ends rx_sampler
