.subckt cml_latch vdd vss dp dn ckp ckn qp qn

* LOADS
Rp vdd qp {1850*rscale} ; 0.25 mA drops 0.45 V, which leaves about 0.3 V at ss with low resistors
Rn vdd qn {1850*rscale} ; matches Rp

* TRACK PAIR
N1 qn dp x vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; 16 fins against its clock switch's 11, so the switch saturates and the pair steers more of the current
N2 qp dn x vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; matches N1

* HOLD PAIR
N3 qn qp y vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; as large as the track pair, a half-size pair lost its bit to new data at ss
N4 qp qn y vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; matches N3

* CLOCK SWITCHES
* SRAM because ck42's low level reaches 0.30 V at ss with resistors 15 % low, where an RVT track
* switch conducted during hold and the next bit overwrote the held one.
N5 x ckp vss vss nmos_sram l=21n nfin=11 asej=1.01e-14 adej=1.01e-14 psej=0.902u pdej=0.902u ; 11 SRAM fins carry about the 0.25 mA of 8 RVT fins
N6 y ckn vss vss nmos_sram l=21n nfin=30 asej=2.754e-14 adej=2.754e-14 psej=2.46u pdej=2.46u ; well above N5 keeps the hold pair out of triode and outweighs what N5 still lets through
* The hold pair leaks new data through N5 while ck is low, so N6 must stay the stronger switch.

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
