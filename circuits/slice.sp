.subckt slice vdd vss vbref mainp mainn postp postn enmain enpost txp txn

* MAIN PAIR
Nmainp txn mainp mainsource vss nmos_lvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; LVT keeps the on pair saturated at ss with every slice on one pad, 128 fins leave the tail 65 mV above its knee
Nmainn txp mainn mainsource vss nmos_lvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; LVT keeps the on pair saturated at ss with every slice on one pad, 128 fins leave the tail 65 mV above its knee
Nmaintail mainsource maingate vss vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; 0.667 mA from vbref, 48 fins lower its knee so the pad level moves its current less

* POST PAIR
* Crossed onto the pads so that the post stream subtracts.
Npostp txp postp postsource vss nmos_lvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; same as the main pair
Npostn txn postn postsource vss nmos_lvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; same as the main pair
Nposttail postsource postgate vss vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; 0.667 mA from vbref, 48 fins lower its knee so the pad level moves its current less

* MAIN TAIL GATE SWITCH
* Each enable switches its tail gate between vbref and vss, because a series switch has no headroom under the pads.
* The main pair runs only while the post pair is off, so an enabled post pair takes the slice over.
Nmainnandp1 mainblock enmain vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Nmainnandp2 mainblock postoff vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Nmainnandn1 mainblock enmain mainnand vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Nmainnandn2 mainnand postoff vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Nmaininvp mainpass mainblock vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Nmaininvn mainpass mainblock vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Nmainpassn vbref mainpass maingate vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; passes vbref with no DC current, size sets settling only
Nmainpassp vbref mainblock maingate vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; passes vbref near the top where the nFET is weak
Nmaingnd maingate mainblock vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; holds the tail gate low when disabled

* POST TAIL GATE SWITCH
Npostinvp postoff enpost vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Npostinvn postoff enpost vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Npostpassn vbref enpost postgate vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; passes vbref with no DC current, size sets settling only
Npostpassp vbref postoff postgate vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; passes vbref near the top where the nFET is weak
Npostgnd postgate postoff vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; holds the tail gate low when disabled

* WIRE LOADS
Cw_txp txp vss {0.15f*wirescale}
Cw_txn txn vss {0.15f*wirescale}
Cw_mainsource mainsource vss {0.15f*wirescale}
Cw_maingate maingate vss {0.15f*wirescale}
Cw_mainblock mainblock vss {0.15f*wirescale}
Cw_mainnand mainnand vss {0.15f*wirescale}
Cw_mainpass mainpass vss {0.15f*wirescale}
Cw_postsource postsource vss {0.15f*wirescale}
Cw_postgate postgate vss {0.15f*wirescale}
Cw_postoff postoff vss {0.15f*wirescale}
.ends slice
