.subckt predriver vdd vss vbcs en inp inn outp outn

* LOADS
Rp vdd outp {312.5*rscale} ; 25k over 80 tail fins sets 0.3 V of swing
Rn vdd outn {312.5*rscale} ; 25k over 80 tail fins sets 0.3 V of swing

* PAIR
Ninp outn inp common vss nmos_slvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; 7.5 uA a fin steers fully on the mux swing at ss, 96 fins left a slower edge and 48 fins 13 % in the off side
Ninn outp inn common vss nmos_slvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; 7.5 uA a fin steers fully on the mux swing at ss, 96 fins left a slower edge and 48 fins 13 % in the off side

* TAIL
Ntail common bias vss vss nmos_lvt l=21n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=6.56u pdej=6.56u ; 0.96 mA at 12 uA a fin from vbcs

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
.ends predriver
