.subckt rx_sampler in_p in_n clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q vdd vss

* STRONGARM
Ntail tail clk vss vss nmos_lvt l=21n nfin=24 $ 24 fins: integration fast enough to carry the trim load
Nin_p int_p in_p tail vss nmos_lvt l=21n nfin=16 $ 16 fins: pair offset sigma 3.8 mV
Nin_n int_n in_n tail vss nmos_lvt l=21n nfin=16 $ 16 fins: pair offset sigma 3.8 mV
Nlatch_p out_n out_p int_p vss nmos_lvt l=21n nfin=6 $ 6 fins: regeneration gm
Nlatch_n out_p out_n int_n vss nmos_lvt l=21n nfin=6 $ 6 fins: regeneration gm
Nplatch_p out_n out_p vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: restores the winning side
Nplatch_n out_p out_n vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: restores the winning side

* PRECHARGE
* The integrating nodes fall to vss in every decision and carry the trim capacitors, so their
* reset must finish within the 60 ps low phase at ss_hot. With 2 fins int_p reached only 0.53 V,
* and the loaded side started each decision low, which cancelled the trim at full scale.
Nppre_out_n out_n clk vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: reset within 40 ps at ss_cold
Nppre_out_p out_p clk vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: reset within 40 ps at ss_cold
Nppre_int_n int_n clk vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: full reset of the node and its trim load at ss_hot
Nppre_int_p int_p clk vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: full reset of the node and its trim load at ss_hot

* OUTPUT BUFFERS
* Two inverters keep the SR latch's Miller charge off out_p and out_n. Driven directly, the
* side that must flip the latch regenerated slower, which gave the comparator a hysteresis of
* more than 6 mV at ss_cold.
Nbuf1n_p mid_p out_p vss vss nmos_lvt l=21n nfin=2 $ 2 fins: light, equal load on each output
Nbuf1p_p mid_p out_p vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: light, equal load on each output
Nbuf2n_p reset_b mid_p vss vss nmos_lvt l=21n nfin=4 $ 4 fins: drives one NAND input
Nbuf2p_p reset_b mid_p vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: drives one NAND input
Nbuf1n_n mid_n out_n vss vss nmos_lvt l=21n nfin=2 $ 2 fins: light, equal load on each output
Nbuf1p_n mid_n out_n vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: light, equal load on each output
Nbuf2n_n set_b mid_n vss vss nmos_lvt l=21n nfin=4 $ 4 fins: drives one NAND input
Nbuf2p_n set_b mid_n vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: drives one NAND input

* NAND SR LATCH
* out_n falls when in_p wins, and its buffered copy set_b sets q.
Npnand_q_a q set_b vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: drives the retiming flop
Npnand_q_b q qb vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: drives the retiming flop
Nnand_q_a q set_b q_mid vss nmos_lvt l=21n nfin=4 $ 4 fins: series pair matches the pull-up
Nnand_q_b q_mid qb vss vss nmos_lvt l=21n nfin=4 $ 4 fins: series pair matches the pull-up
Npnand_qb_a qb reset_b vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: mirror of the q side
Npnand_qb_b qb q vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: mirror of the q side
Nnand_qb_a qb reset_b qb_mid vss nmos_lvt l=21n nfin=4 $ 4 fins: mirror of the q side
Nnand_qb_b qb_mid q vss vss nmos_lvt l=21n nfin=4 $ 4 fins: mirror of the q side

* TRIM CAPACITORS
* Every bit has a cap of w on each integrating node, grounded while the bit is off, and a cap of
* 2w on each node, grounded when the bit and the sign select that side. An asserted bit drops
* both w caps and grounds one 2w cap, so each node sees 2w in total in every state and the
* threshold moves by the same step at every code. A single-sided trim moves the total with the
* code and its steps fell to half at full scale. Sign 1 loads int_p, the node that in_p
* discharges, which raises the threshold. The caps are sized from the trim bench, not in a
* binary ratio, because a floating plate still couples through its switch and local net. The
* switches keep the plate RC near 1.5 ps at ss_hot, so a bit's weight changes by under 10%
* from -40 to 125 C.
* The caps are 0.78 (bit 4) to 0.87 (bits 0 and 1) of the sizes that the DAC had alone, with
* their switches scaled alike, so the steps stay under 1.5 mV at ss_hot with a coarse line set.
Nup_sign_b sign_b trim5 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static level
Ndown_sign_b sign_b trim5 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static level
Nup_bit_b0 bit_b0 trim0 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static level
Ndown_bit_b0 bit_b0 trim0 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static level
Ctrim_pa0 int_p plate_pa0 {0.087f*cap_spread}
Nkeep_pa0 plate_pa0 bit_b0 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: plate RC near 1.5 ps
Ctrim_pb0 int_p plate_pb0 {0.174f*cap_spread}
Nbit_pb0 plate_pb0 trim0 mid_pb0 vss nmos_lvt l=21n nfin=2 $ 2 fins: plate RC near 1.5 ps in series with the sign switch
Nsign_pb0 mid_pb0 trim5 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: in series with the bit switch
Ctrim_na0 int_n plate_na0 {0.087f*cap_spread}
Nkeep_na0 plate_na0 bit_b0 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: plate RC near 1.5 ps
Ctrim_nb0 int_n plate_nb0 {0.174f*cap_spread}
Nbit_nb0 plate_nb0 trim0 mid_nb0 vss nmos_lvt l=21n nfin=2 $ 2 fins: plate RC near 1.5 ps in series with the sign switch
Nsign_nb0 mid_nb0 sign_b vss vss nmos_lvt l=21n nfin=2 $ 2 fins: in series with the bit switch
Nup_bit_b1 bit_b1 trim1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static level
Ndown_bit_b1 bit_b1 trim1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static level
Ctrim_pa1 int_p plate_pa1 {0.1322f*cap_spread}
Nkeep_pa1 plate_pa1 bit_b1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: plate RC near 1.5 ps
Ctrim_pb1 int_p plate_pb1 {0.2644f*cap_spread}
Nbit_pb1 plate_pb1 trim1 mid_pb1 vss nmos_lvt l=21n nfin=3 $ 3 fins: plate RC near 1.5 ps in series with the sign switch
Nsign_pb1 mid_pb1 trim5 vss vss nmos_lvt l=21n nfin=3 $ 3 fins: in series with the bit switch
Ctrim_na1 int_n plate_na1 {0.1322f*cap_spread}
Nkeep_na1 plate_na1 bit_b1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: plate RC near 1.5 ps
Ctrim_nb1 int_n plate_nb1 {0.2644f*cap_spread}
Nbit_nb1 plate_nb1 trim1 mid_nb1 vss nmos_lvt l=21n nfin=3 $ 3 fins: plate RC near 1.5 ps in series with the sign switch
Nsign_nb1 mid_nb1 sign_b vss vss nmos_lvt l=21n nfin=3 $ 3 fins: in series with the bit switch
Nup_bit_b2 bit_b2 trim2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static level
Ndown_bit_b2 bit_b2 trim2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static level
Ctrim_pa2 int_p plate_pa2 {0.2084f*cap_spread}
Nkeep_pa2 plate_pa2 bit_b2 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: plate RC near 1.5 ps
Ctrim_pb2 int_p plate_pb2 {0.4168f*cap_spread}
Nbit_pb2 plate_pb2 trim2 mid_pb2 vss nmos_lvt l=21n nfin=4 $ 4 fins: plate RC near 1.5 ps in series with the sign switch
Nsign_pb2 mid_pb2 trim5 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: in series with the bit switch
Ctrim_na2 int_n plate_na2 {0.2084f*cap_spread}
Nkeep_na2 plate_na2 bit_b2 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: plate RC near 1.5 ps
Ctrim_nb2 int_n plate_nb2 {0.4168f*cap_spread}
Nbit_nb2 plate_nb2 trim2 mid_nb2 vss nmos_lvt l=21n nfin=4 $ 4 fins: plate RC near 1.5 ps in series with the sign switch
Nsign_nb2 mid_nb2 sign_b vss vss nmos_lvt l=21n nfin=4 $ 4 fins: in series with the bit switch
Nup_bit_b3 bit_b3 trim3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static level
Ndown_bit_b3 bit_b3 trim3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static level
Ctrim_pa3 int_p plate_pa3 {0.3472f*cap_spread}
Nkeep_pa3 plate_pa3 bit_b3 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: plate RC near 1.5 ps
Ctrim_pb3 int_p plate_pb3 {0.6944f*cap_spread}
Nbit_pb3 plate_pb3 trim3 mid_pb3 vss nmos_lvt l=21n nfin=7 $ 7 fins: plate RC near 1.5 ps in series with the sign switch
Nsign_pb3 mid_pb3 trim5 vss vss nmos_lvt l=21n nfin=7 $ 7 fins: in series with the bit switch
Ctrim_na3 int_n plate_na3 {0.3472f*cap_spread}
Nkeep_na3 plate_na3 bit_b3 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: plate RC near 1.5 ps
Ctrim_nb3 int_n plate_nb3 {0.6944f*cap_spread}
Nbit_nb3 plate_nb3 trim3 mid_nb3 vss nmos_lvt l=21n nfin=7 $ 7 fins: plate RC near 1.5 ps in series with the sign switch
Nsign_nb3 mid_nb3 sign_b vss vss nmos_lvt l=21n nfin=7 $ 7 fins: in series with the bit switch
Nup_bit_b4 bit_b4 trim4 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static level
Ndown_bit_b4 bit_b4 trim4 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static level
Ctrim_pa4 int_p plate_pa4 {0.5817f*cap_spread}
Nkeep_pa4 plate_pa4 bit_b4 vss vss nmos_lvt l=21n nfin=3 $ 3 fins: plate RC near 1.5 ps
Ctrim_pb4 int_p plate_pb4 {1.163f*cap_spread}
Nbit_pb4 plate_pb4 trim4 mid_pb4 vss nmos_lvt l=21n nfin=12 $ 12 fins: plate RC near 1.5 ps in series with the sign switch
Nsign_pb4 mid_pb4 trim5 vss vss nmos_lvt l=21n nfin=12 $ 12 fins: in series with the bit switch
Ctrim_na4 int_n plate_na4 {0.5817f*cap_spread}
Nkeep_na4 plate_na4 bit_b4 vss vss nmos_lvt l=21n nfin=3 $ 3 fins: plate RC near 1.5 ps
Ctrim_nb4 int_n plate_nb4 {1.163f*cap_spread}
Nbit_nb4 plate_nb4 trim4 mid_nb4 vss nmos_lvt l=21n nfin=12 $ 12 fins: plate RC near 1.5 ps in series with the sign switch
Nsign_nb4 mid_nb4 sign_b vss vss nmos_lvt l=21n nfin=12 $ 12 fins: in series with the bit switch

* COARSE RANGE LINES
* One line on each integrating node, for seeds whose offset lies past the fine DAC's reach.
* trim6 grounds the line on int_p and raises the threshold as sign 1 does, and trim7 grounds
* the line on int_n and lowers it. An off line's plate floats, so the node sees little of it
* and the fine steps keep their size. The logic never sets both lines.
Ctrim_pc int_p plate_pc {1.0f*cap_spread} $ 1.0 fF: 21.7 to 25.6 mV, 27 mV or more of overlap with the fine range
Ncoarse_pc plate_pc trim6 vss vss nmos_lvt l=21n nfin=5 $ 5 fins: 0.2 fF a fin as the fine keep switches
Ctrim_nc int_n plate_nc {1.0f*cap_spread} $ 1.0 fF: mirror of the int_p line
Ncoarse_nc plate_nc trim7 vss vss nmos_lvt l=21n nfin=5 $ 5 fins: mirror of the int_p line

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
Cbit_b0 bit_b0 vss {0.15f*cap_spread}
Cplate_pa0 plate_pa0 vss {0.15f*cap_spread}
Cplate_pb0 plate_pb0 vss {0.15f*cap_spread}
Cmid_pb0 mid_pb0 vss {0.15f*cap_spread}
Cplate_na0 plate_na0 vss {0.15f*cap_spread}
Cplate_nb0 plate_nb0 vss {0.15f*cap_spread}
Cmid_nb0 mid_nb0 vss {0.15f*cap_spread}
Cbit_b1 bit_b1 vss {0.15f*cap_spread}
Cplate_pa1 plate_pa1 vss {0.15f*cap_spread}
Cplate_pb1 plate_pb1 vss {0.15f*cap_spread}
Cmid_pb1 mid_pb1 vss {0.15f*cap_spread}
Cplate_na1 plate_na1 vss {0.15f*cap_spread}
Cplate_nb1 plate_nb1 vss {0.15f*cap_spread}
Cmid_nb1 mid_nb1 vss {0.15f*cap_spread}
Cbit_b2 bit_b2 vss {0.15f*cap_spread}
Cplate_pa2 plate_pa2 vss {0.15f*cap_spread}
Cplate_pb2 plate_pb2 vss {0.15f*cap_spread}
Cmid_pb2 mid_pb2 vss {0.15f*cap_spread}
Cplate_na2 plate_na2 vss {0.15f*cap_spread}
Cplate_nb2 plate_nb2 vss {0.15f*cap_spread}
Cmid_nb2 mid_nb2 vss {0.15f*cap_spread}
Cbit_b3 bit_b3 vss {0.15f*cap_spread}
Cplate_pa3 plate_pa3 vss {0.15f*cap_spread}
Cplate_pb3 plate_pb3 vss {0.15f*cap_spread}
Cmid_pb3 mid_pb3 vss {0.15f*cap_spread}
Cplate_na3 plate_na3 vss {0.15f*cap_spread}
Cplate_nb3 plate_nb3 vss {0.15f*cap_spread}
Cmid_nb3 mid_nb3 vss {0.15f*cap_spread}
Cbit_b4 bit_b4 vss {0.15f*cap_spread}
Cplate_pa4 plate_pa4 vss {0.15f*cap_spread}
Cplate_pb4 plate_pb4 vss {0.15f*cap_spread}
Cmid_pb4 mid_pb4 vss {0.15f*cap_spread}
Cplate_na4 plate_na4 vss {0.15f*cap_spread}
Cplate_nb4 plate_nb4 vss {0.15f*cap_spread}
Cmid_nb4 mid_nb4 vss {0.15f*cap_spread}
Cplate_pc plate_pc vss {0.15f*cap_spread}
Cplate_nc plate_nc vss {0.15f*cap_spread}
.ends rx_sampler
