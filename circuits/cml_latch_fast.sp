.subckt cml_latch_fast vdd vss dp dn ckp ckn qp qn

* LOADS
Rp vdd qp {1120*rscale} ; 0.4 mA drops 0.45 V, which leaves about 0.3 V at ss with low resistors
Rn vdd qn {1120*rscale} ; matches Rp

* TRACK PAIR
N1 qn dp x vss nmos_lvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; twice its clock switch, which then saturates and steers more of the current
N2 qp dn x vss nmos_lvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; matches N1

* HOLD PAIR
N3 qn qp y vss nmos_lvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; as large as the track pair, a half-size pair lost its bit to new data at ss
N4 qp qn y vss nmos_lvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; matches N3

* CLOCK SWITCHES
* RVT because a CML clock low at 0.4 V leaves an LVT switch with a third of its on current.
N5 x ckp vss vss nmos_rvt l=21n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=1.066u pdej=1.066u ; sets the 0.4 mA of the cell with the track pair
N6 y ckn vss vss nmos_rvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; twice N5 keeps the hold pair out of triode, 0.32 V of 0.42 V held at ss
* The hold pair leaks new data through N5 while ck is low, so N6 must stay the stronger switch.

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
