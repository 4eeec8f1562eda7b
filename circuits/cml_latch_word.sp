.subckt cml_latch_word vdd vss dp dn ckp ckn qp qn

* LOADS
Rp vdd qp {16000*rscale} ; 31 uA at tt drops 0.5 V, a full swing into the mux
Rn vdd qn {16000*rscale} ; matches Rp

* TRACK PAIR
N1 qn dp x vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; twice its clock switch, which then saturates and steers more of the current
N2 qp dn x vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matches N1

* HOLD PAIR
N3 qn qp y vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; as large as the track pair, a half-size pair lost its bit to new data at ss
N4 qp qn y vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matches N3

* CLOCK SWITCHES
* RVT, because SRAM switches were both nearly off while ck168 crossed at ss. The outputs then rose
* together, and a hold pair with 37 mV of offset took the wrong bit.
N5 x ckp vss vss nmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; the smallest switch, ample for a 320 ps bit
N6 y ckn vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; twice N5 keeps the hold pair out of triode
* The hold pair leaks new data through N5 while ck is low, so N6 must stay the stronger switch.

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
