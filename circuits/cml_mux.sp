.subckt cml_mux vdd vss ap an bp bn ckp ckn qp qn

* LOADS
Rp vdd qp {2800*rscale} ; 0.17 mA drops 0.48 V at tt, which leaves 0.31 V at ss with low resistors for the final stage
Rn vdd qn {2800*rscale} ; matches Rp

* PAIR A, CK HIGH
N1 qn ap x vss nmos_lvt l=21n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=1.066u pdej=1.066u ; twice the clock switch, which then saturates and steers more of the current
N2 qp an x vss nmos_lvt l=21n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=1.066u pdej=1.066u ; matches N1

* PAIR B, CK LOW
N3 qn bp y vss nmos_lvt l=21n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=1.066u pdej=1.066u ; same as pair A so both bits have the same levels and delay
N4 qp bn y vss nmos_lvt l=21n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=1.066u pdej=1.066u ; matches N3

* CLOCK SWITCHES
* RVT because a CML clock low at 0.4 V leaves an LVT switch with a third of its on current, and the
* idle pair then pulls the output towards its own bit.
N5 x ckp vss vss nmos_rvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; sets the 0.17 mA of the cell with the data pair, which settles a fast latch input well inside the 80 ps bit
N6 y ckn vss vss nmos_rvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; matches N5

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
