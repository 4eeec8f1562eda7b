.subckt cml_mux_fast vdd vss ap an bp bn ckp ckn qp qn

* LOADS
Rp vdd qp {640*rscale} ; 0.7 mA at tt and 0.53 mA at ss give 0.44 and 0.38 V of swing
Rn vdd qn {640*rscale} ; matches Rp

* PAIR A, CK HIGH
N1 qn ap x vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; steers the current its clock switch sets, 48 fins keep the latch's load as it was
N2 qp an x vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; matches N1

* PAIR B, CK LOW
N3 qn bp y vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; same as pair A so both bits have the same levels and delay
N4 qp bn y vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; matches N3

* CLOCK SWITCHES
* The clock low sits near 0.37 V at ss. RVT switches to ground still passed 16 % of the output at ss
* and 26 % at ff from the unselected pair, whose latch already holds the next bit. SRAM switches
* over a shared tail resistor cut that to 1 to 2.4 %, because the on side lifts the tail by 60 to
* 80 mV and the off side's gate then sits well under its threshold.
N5 x ckp tail vss nmos_sram l=21n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=6.56u pdej=6.56u ; SRAM for the cut-off, 80 fins carry about the current of 26 RVT fins
N6 y ckn tail vss nmos_sram l=21n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=6.56u pdej=6.56u ; matches N5
Rtail tail vss {100*rscale} ; 60 mV at ss, 150 ohm under 60 fins left 0.26 V of swing there

* WIRE
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_x x vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
Cw_tail tail vss {0.15f*wirescale}
.ends
