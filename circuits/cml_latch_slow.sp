.subckt cml_latch_slow vdd vss dp dn ckp ckn qp qn

* LOADS
Rp vdd qp {8000*rscale} ; 62 uA at tt drops 0.5 V, a full swing into the mux
Rn vdd qn {8000*rscale} ; matches Rp

* TRACK PAIR
N1 qn dp x vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; twice its clock switch, which then saturates and steers more of the current
N2 qp dn x vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matches N1

* HOLD PAIR
N3 qn qp y vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; as large as the track pair, a half-size pair lost its bit to new data at ss
N4 qp qn y vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matches N3

* CLOCK SWITCHES
* RVT, because SRAM switches leave both tails nearly off while ck84 crosses at ss, and the held bit
* then rests on the hold pair's offset alone.
N5 x ckp vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; ample for a 160 ps bit
N6 y ckn vss vss nmos_rvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; twice N5 keeps the hold pair out of triode
* The hold pair leaks new data through N5 while ck is low, so N6 must stay the stronger switch.

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
