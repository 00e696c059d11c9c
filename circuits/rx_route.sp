* Ten microns of M6 route as one pi section, from the flow's RC table
* (12 ohm/um, 0.18 fF/um). A longer route is a chain of these; scale stretches
* the section for the wire-load study.
.subckt rx_route a b scale=1
R1 a b {120*scale*res_spread}
C1 a 0 {0.9f*scale*cap_spread}
C2 b 0 {0.9f*scale*cap_spread}
.ends rx_route
