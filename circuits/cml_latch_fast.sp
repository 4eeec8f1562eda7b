.subckt cml_latch_fast vdd vss dp dn ckp ckn qp qn

* LOADS
Rp vdd qp {1120*rscale} ; 0.37 mA drops 0.42 V at tt, and 0.33 V are left at ss
Rn vdd qn {1120*rscale} ; matches Rp

* TRACK PAIR
N1 qn dp x vss nmos_lvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; larger than its clock switch, which sets the current
N2 qp dn x vss nmos_lvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; matches N1

* HOLD PAIR
N3 qn qp y vss nmos_lvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; as large as the track pair, a half-size pair lost its bit to new data at ss
N4 qp qn y vss nmos_lvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; matches N3

* CLOCK SWITCHES
* SRAM because the clock low near 0.37 V at ss leaves an RVT track switch partly on while the latch
* holds, and the next bit then moved the held output the mux was passing.
N5 x ckp vss vss nmos_sram l=21n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1.476u pdej=1.476u ; 18 SRAM fins carry 93 % of the current of 13 RVT fins at tt
N6 y ckn vss vss nmos_sram l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; well above N5, so the hold pair outweighs what N5 still lets through
* The hold pair leaks new data through N5 while ck is low, so N6 must stay the stronger switch.

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
