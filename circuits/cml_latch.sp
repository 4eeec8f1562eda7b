.subckt cml_latch vdd vss dp dn ckp ckn qp qn

* LOADS
Rp vdd qp {2500*rscale} ; 0.19 mA drops 0.48 V, and the held side still swings 0.41 V at ss with low resistors
Rn vdd qn {2500*rscale} ; matches Rp

* TRACK PAIR
N1 qn dp x vss nmos_lvt l=21n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=1.066u pdej=1.066u ; 13 fins against its clock switch's 8, so the switch saturates and the pair steers more of the current
N2 qp dn x vss nmos_lvt l=21n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=1.066u pdej=1.066u ; matches N1

* HOLD PAIR
N3 qn qp y vss nmos_lvt l=21n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=1.066u pdej=1.066u ; as large as the track pair, a half-size pair lost its bit to new data at ss
N4 qp qn y vss nmos_lvt l=21n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=1.066u pdej=1.066u ; matches N3

* CLOCK SWITCHES
* SRAM because ck42's low level reaches 0.30 V at ss with resistors 15 % low, where an RVT track
* switch conducted during hold and the next bit overwrote the held one.
N5 x ckp vss vss nmos_sram l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; 8 SRAM fins carry about 0.19 mA, ample for an 80 ps bit
N6 y ckn vss vss nmos_sram l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; well above N5 keeps the hold pair out of triode and outweighs what N5 still lets through
* The hold pair leaks new data through N5 while ck is low, so N6 must stay the stronger switch.

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
