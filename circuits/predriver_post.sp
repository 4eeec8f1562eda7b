.subckt predriver_post vdd vss vbcs en inp inn outp outn

* LOADS
Rp vdd outp {625*rscale} ; 25k over 40 tail fins sets 0.3 V of swing, twice the first main stage's for half its load
Rn vdd outn {625*rscale} ; 25k over 40 tail fins sets 0.3 V of swing, twice the first main stage's for half its load

* PAIR
Ninp outn inp common vss nmos_slvt l=21n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=5.248u pdej=5.248u ; 7.5 uA a fin as in the first main stage, so it steers fully on the mux swing at ss
Ninn outp inn common vss nmos_slvt l=21n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=5.248u pdej=5.248u ; 7.5 uA a fin as in the first main stage, so it steers fully on the mux swing at ss

* TAIL
Ntail common bias vss vss nmos_lvt l=21n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=3.28u pdej=3.28u ; 0.48 mA at 12 uA a fin from vbcs, for the 128-fin pairs of the last post stage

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
.ends predriver_post
