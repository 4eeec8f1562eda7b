.subckt cml_mux vdd vss ap an bp bn ckp ckn qp qn

* LOADS
Rp vdd qp {1850*rscale} ; 0.25 mA settles a fast latch input well inside the 80 ps bit
Rn vdd qn {1850*rscale} ; matches Rp

* PAIR A, CK HIGH
N1 qn ap x vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; twice the clock switch, which then saturates and steers more of the current
N2 qp an x vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; matches N1

* PAIR B, CK LOW
N3 qn bp y vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; same as pair A so both bits have the same levels and delay
N4 qp bn y vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; matches N3

* CLOCK SWITCHES
* RVT because a CML clock low at 0.4 V leaves an LVT switch with a third of its on current, and the
* idle pair then pulls the output towards its own bit.
N5 x ckp vss vss nmos_rvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; sets the 0.25 mA of the cell with the data pair
N6 y ckn vss vss nmos_rvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matches N5

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
