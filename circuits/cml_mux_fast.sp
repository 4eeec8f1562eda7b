.subckt cml_mux_fast vdd vss ap an bp bn ckp ckn qp qn

* LOADS
Rp vdd qp {610*rscale} ; 0.75 mA into a 20 fF pre-driver load, 13 ps time constant at tt
Rn vdd qn {610*rscale} ; matches Rp

* PAIR A, CK HIGH
N1 qn ap x vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; twice the clock switch, which then saturates and steers more of the current
N2 qp an x vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; matches N1

* PAIR B, CK LOW
N3 qn bp y vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; same as pair A so both bits have the same levels and delay
N4 qp bn y vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; matches N3

* CLOCK SWITCHES
* RVT because a CML clock low at 0.4 V leaves an LVT switch with a third of its on current, and the
* idle pair then pulls the output towards its own bit.
N5 x ckp vss vss nmos_rvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; sets the 0.75 mA of the cell with the data pair
N6 y ckn vss vss nmos_rvt l=21n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=2.132u pdej=2.132u ; matches N5

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
