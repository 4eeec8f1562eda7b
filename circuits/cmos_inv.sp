.subckt cmos_inv vdd vss a y
Np y a vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; rises within 10 ps into a slow latch input, far inside the 640 ps word
Nn y a vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; same fins as Np, edges are not critical here
Cw_y y vss {0.15f*wirescale}
.ends
