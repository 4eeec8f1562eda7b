.subckt slice_main vdd vss vbref mainp mainn enmain txp txn

* MAIN PAIR
Nmainp txn mainp mainsource vss nmos_lvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; LVT keeps the on pair saturated at ss with every slice on one pad, 128 fins leave the tail 65 mV above its knee
Nmainn txp mainn mainsource vss nmos_lvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; LVT keeps the on pair saturated at ss with every slice on one pad, 128 fins leave the tail 65 mV above its knee
Nmaintail mainsource maingate vss vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; 0.667 mA from vbref, 48 fins lower its knee so the pad level moves its current less

* TAIL GATE SWITCH
* The enable switches the tail gate between vbref and vss, because a series switch has no headroom under the pads.
Ninvp mainoff enmain vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Ninvn mainoff enmain vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Npassn vbref enmain maingate vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; passes vbref with no DC current, size sets settling only
Npassp vbref mainoff maingate vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; passes vbref near the top where the nFET is weak
Ngnd maingate mainoff vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; holds the tail gate low when disabled

* WIRE LOADS
Cw_txp txp vss {0.15f*wirescale}
Cw_txn txn vss {0.15f*wirescale}
Cw_mainsource mainsource vss {0.15f*wirescale}
Cw_maingate maingate vss {0.15f*wirescale}
Cw_mainoff mainoff vss {0.15f*wirescale}
.ends slice_main
