.subckt predriver_last vdd vss vbcs en inp inn outp outn

* LOADS
Rp vdd outp {113.6*rscale} ; 25k over 220 tail fins, low enough for a 20 GHz pole on twelve slice gates
Rn vdd outn {113.6*rscale} ; 25k over 220 tail fins, low enough for a 20 GHz pole on twelve slice gates

* PAIR
Ninp outn inp common vss nmos_slvt l=21n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=20.99u pdej=20.99u ; 10 uA a fin steers fully on 0.3 V at ss, first-stage pole still above 20 GHz
Ninn outp inn common vss nmos_slvt l=21n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=20.99u pdej=20.99u ; 10 uA a fin steers fully on 0.3 V at ss, first-stage pole still above 20 GHz

* TAIL
Ntail common bias vss vss nmos_lvt l=21n nfin=220 asej=2.02e-13 adej=2.02e-13 psej=18.04u pdej=18.04u ; 2.64 mA at 12 uA a fin from vbcs

* TAIL GATE SWITCH
* The enable switches the tail gate between vbcs and vss. A series switch cost 0.13 V at ss and the stage lost its swing.
Ninvp enb en vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Ninvn enb en vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Npassn vbcs en bias vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; passes vbcs with no DC current, size sets settling only
Npassp vbcs enb bias vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; passes vbcs near mid-rail where the nFET is weak
Noff bias enb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; holds the tail gate low when parked

* WIRE LOADS
Cw_outp outp vss {0.15f*wirescale}
Cw_outn outn vss {0.15f*wirescale}
Cw_common common vss {0.15f*wirescale}
Cw_bias bias vss {0.15f*wirescale}
Cw_enb enb vss {0.15f*wirescale}
.ends predriver_last
