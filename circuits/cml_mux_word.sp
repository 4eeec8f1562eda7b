.subckt cml_mux_word vdd vss ap an bp bn ckp ckn qp qn

* LOADS
Rp vdd qp {27000*rscale} ; 19 uA drops 0.51 V at tt, which leaves 0.32 V at ss with low resistors behind the RVT latches
Rn vdd qn {27000*rscale} ; matches Rp

* PAIR A, CK HIGH
N1 qn ap x vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; twice the clock switch, which then saturates and steers more of the current
N2 qp an x vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matches N1

* PAIR B, CK LOW
N3 qn bp y vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; same as pair A so both bits have the same levels and delay
N4 qp bn y vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matches N3

* CLOCK SWITCHES
* SRAM for the lowest current a fin, and because a CML clock low at 0.4 V leaves an LVT switch with a
* third of its on current, and the idle pair then pulls the output towards its own bit.
N5 x ckp vss vss nmos_sram l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; sets the 19 uA of the cell with the data pair
N6 y ckn vss vss nmos_sram l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; matches N5

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
