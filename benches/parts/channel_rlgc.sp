* Values are for the whole line (23 mm of package route and 150 mm of board
* stripline) and each section takes its share. The ladder holds the loss and
* 30 ps of delay, and the lossless lines behind it hold the remaining flight.

* SKIN EFFECT, ONE CONDUCTOR
* R-L pairs at 0.05, 0.72, 10.4 and 150 GHz, fitted to Rdc*sqrt(1 + j*f/fd)
.subckt rx_channel_skin a b share=1
Rdc a s1 {2.792*share}
R1 s1 s2 {2.233*share}
L1 s1 s2 {7.107n*share}
R2 s2 s3 {15.26*share}
L2 s2 s3 {3.368n*share}
R3 s3 s4 {44.37*share}
L3 s3 s4 {0.679n*share}
R4 s4 b {371.4*share}
L4 s4 b {0.3941n*share}
.ends rx_channel_skin

* DIELECTRIC LOSS, ONE CONDUCTOR TO GROUND
* R-C pairs at 0.3, 1.78, 10.5 and 62.6 GHz, fitted to a constant loss tangent.
* They carry the odd-mode admittance, so the even mode sees about 20% more
* dielectric loss than the line would.
.subckt rx_channel_dielectric a share=1
C0 a 0 {0.1919p*share}
R1 a d1 {957.3/share}
C1 d1 0 {0.5542p*share}
R2 a d2 {203.1/share}
C2 d2 0 {0.4404p*share}
R3 a d3 {36.39/share}
C3 d3 0 {0.4146p*share}
R4 a d4 {4.615/share}
C4 d4 0 {0.5513p*share}
.ends rx_channel_dielectric

.subckt rx_channel in_p in_n out_p out_n

* SERIES BRANCHES, P
Lp0 in_p sp0 0.06813n
Xsp0 sp0 p1 rx_channel_skin share=0.125
Lp1 p1 sp1 0.1363n
Xsp1 sp1 p2 rx_channel_skin share=0.25
Lp2 p2 sp2 0.1363n
Xsp2 sp2 p3 rx_channel_skin share=0.25
Lp3 p3 sp3 0.1363n
Xsp3 sp3 p4 rx_channel_skin share=0.25
Lp4 p4 sp4 0.06813n
Xsp4 sp4 mid_p rx_channel_skin share=0.125

* SERIES BRANCHES, N
Ln0 in_n sn0 0.06813n
Xsn0 sn0 n1 rx_channel_skin share=0.125
Ln1 n1 sn1 0.1363n
Xsn1 sn1 n2 rx_channel_skin share=0.25
Ln2 n2 sn2 0.1363n
Xsn2 sn2 n3 rx_channel_skin share=0.25
Ln3 n3 sn3 0.1363n
Xsn3 sn3 n4 rx_channel_skin share=0.25
Ln4 n4 sn4 0.06813n
Xsn4 sn4 mid_n rx_channel_skin share=0.125

* MUTUAL INDUCTANCE
K0 Lp0 Ln0 0.0909
K1 Lp1 Ln1 0.0909
K2 Lp2 Ln2 0.0909
K3 Lp3 Ln3 0.0909
K4 Lp4 Ln4 0.0909

* SHUNT BRANCHES
Xdp1 p1 rx_channel_dielectric share=0.25
Xdp2 p2 rx_channel_dielectric share=0.25
Xdp3 p3 rx_channel_dielectric share=0.25
Xdp4 p4 rx_channel_dielectric share=0.25
Xdn1 n1 rx_channel_dielectric share=0.25
Xdn2 n2 rx_channel_dielectric share=0.25
Xdn3 n3 rx_channel_dielectric share=0.25
Xdn4 n4 rx_channel_dielectric share=0.25
Cm1 p1 n1 4.798f
Cm2 p2 n2 4.798f
Cm3 p3 n3 4.798f
Cm4 p4 n4 4.798f

* FLIGHT DELAY
* Two lines to ground at the even-mode impedance and one between the
* conductors at 600 ohm make 50 ohm odd mode and 60 ohm even mode.
Tp mid_p 0 out_p 0 z0=60 td=1.112n rel=10
Tn mid_n 0 out_n 0 z0=60 td=1.112n rel=10
Tpn mid_p mid_n out_p out_n z0=600 td=1.112n rel=10

.ends rx_channel
