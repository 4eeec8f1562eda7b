.subckt cml_latch_word vdd vss dp dn ckp ckn qp qn

* LOADS
Rp vdd qp {20000*rscale} ; 24 uA drops 0.47 V, and the held side still swings 0.38 V at ss with low resistors
Rn vdd qn {20000*rscale} ; matches Rp

* TRACK PAIR
N1 qn dp x vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; twice its clock switch, which then saturates and steers more of the current
N2 qp dn x vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matches N1

* HOLD PAIR
N3 qn qp y vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; as large as the track pair, a half-size pair lost its bit to new data at ss
N4 qp qn y vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matches N3

* CLOCK SWITCHES
* SRAM for the lowest current a fin, and because a CML clock low at 0.4 V leaves an LVT switch with a
* third of its on current.
N5 x ckp vss vss nmos_sram l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; the smallest switch, 24 uA at tt is ample for a 320 ps bit
N6 y ckn vss vss nmos_sram l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; twice N5 keeps the hold pair out of triode
* The hold pair leaks new data through N5 while ck is low, so N6 must stay the stronger switch.

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
