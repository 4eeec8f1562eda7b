.subckt offset_dac vdd vss vbref c5 c4 c3 c2 c1 c0 mainp mainn postp postn

* UNIT REFERENCE
* The unit is the Vgs difference of a dense and a sparse weak-inversion pFET across Rdegen. It rises
* with temperature like the inverse gm of the parked slice pairs, and rscale cancels in the drop
* across the pre-driver loads, so the reach at the pad holds over corners.
Nref dense vbref vss vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; 133 uA from vbref, 8 fins keep its share of the unit error under 2 %
Ndense dense dense vdd vdd pmos_slvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; 4 uA a fin, 32 fins for mismatch in the Vgs difference
Nsparse unit dense degen vdd pmos_slvt l=21n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=41.98u pdej=41.98u ; 16 times the dense fins at about half the current
Rdegen vdd degen {2.55k*rscale} ; sets the unit, a fifth above the 16 mV reach at ff so the worst seeds keep it
Nudiode unit unit diodesource vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; 16 two-fin units, the mirror input for the binary tails
Rdiode diodesource vss {1k*rscale} ; 60 mV of degeneration halves the threshold error of the mirror

* SIGN
Nsigninvp c5b c5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Nsigninvn c5b c5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size

* MAIN STREAM BITS
Nmainswitch0 mainsum c0 mainbit0 vss nmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; SLVT switch on top leaves its tail 0.3 V at ss, scaled with its bit
Nmaintail0 mainbit0 unit mainsource0 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; binary weight 1, two fins a unit against the 32-fin diode
Rmainsource0 mainsource0 vss {16k*rscale} ; same degeneration as the diode
Nmainswitch1 mainsum c1 mainbit1 vss nmos_slvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; SLVT switch on top leaves its tail 0.3 V at ss, scaled with its bit
Nmaintail1 mainbit1 unit mainsource1 vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; binary weight 2, two fins a unit against the 32-fin diode
Rmainsource1 mainsource1 vss {8k*rscale} ; same degeneration as the diode
Nmainswitch2 mainsum c2 mainbit2 vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; SLVT switch on top leaves its tail 0.3 V at ss, scaled with its bit
Nmaintail2 mainbit2 unit mainsource2 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; binary weight 4, two fins a unit against the 32-fin diode
Rmainsource2 mainsource2 vss {4k*rscale} ; same degeneration as the diode
Nmainswitch3 mainsum c3 mainbit3 vss nmos_slvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; SLVT switch on top leaves its tail 0.3 V at ss, scaled with its bit
Nmaintail3 mainbit3 unit mainsource3 vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; binary weight 8, two fins a unit against the 32-fin diode
Rmainsource3 mainsource3 vss {2k*rscale} ; same degeneration as the diode
Nmainswitch4 mainsum c4 mainbit4 vss nmos_slvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; SLVT switch on top leaves its tail 0.3 V at ss, scaled with its bit
Nmaintail4 mainbit4 unit mainsource4 vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; binary weight 16, two fins a unit against the 32-fin diode
Rmainsource4 mainsource4 vss {1k*rscale} ; same degeneration as the diode

* POST STREAM BITS
Npostswitch0 postsum c0 postbit0 vss nmos_slvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; SLVT switch on top leaves its tail 0.3 V at ss, scaled with its bit
Nposttail0 postbit0 unit postsource0 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; binary weight 1, two fins a unit against the 32-fin diode
Rpostsource0 postsource0 vss {16k*rscale} ; same degeneration as the diode
Npostswitch1 postsum c1 postbit1 vss nmos_slvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; SLVT switch on top leaves its tail 0.3 V at ss, scaled with its bit
Nposttail1 postbit1 unit postsource1 vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; binary weight 2, two fins a unit against the 32-fin diode
Rpostsource1 postsource1 vss {8k*rscale} ; same degeneration as the diode
Npostswitch2 postsum c2 postbit2 vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; SLVT switch on top leaves its tail 0.3 V at ss, scaled with its bit
Nposttail2 postbit2 unit postsource2 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; binary weight 4, two fins a unit against the 32-fin diode
Rpostsource2 postsource2 vss {4k*rscale} ; same degeneration as the diode
Npostswitch3 postsum c3 postbit3 vss nmos_slvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; SLVT switch on top leaves its tail 0.3 V at ss, scaled with its bit
Nposttail3 postbit3 unit postsource3 vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; binary weight 8, two fins a unit against the 32-fin diode
Rpostsource3 postsource3 vss {2k*rscale} ; same degeneration as the diode
Npostswitch4 postsum c4 postbit4 vss nmos_slvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; SLVT switch on top leaves its tail 0.3 V at ss, scaled with its bit
Nposttail4 postbit4 unit postsource4 vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; binary weight 16, two fins a unit against the 32-fin diode
Rpostsource4 postsource4 vss {1k*rscale} ; same degeneration as the diode

* STEERING
* A positive code (c5 low) pulls mainn and postp down, which raises txp against txn through both streams.
Nmainpos mainn c5b mainsum vss nmos_slvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; SLVT and 16 fins keep the bit nodes high enough for the tails at ss
Nmainneg mainp c5 mainsum vss nmos_slvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; SLVT and 16 fins keep the bit nodes high enough for the tails at ss
Npostpos postp c5b postsum vss nmos_slvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; SLVT and 16 fins keep the bit nodes high enough for the tails at ss
Npostneg postn c5 postsum vss nmos_slvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; SLVT and 16 fins keep the bit nodes high enough for the tails at ss

* WIRE LOADS
Cw_dense dense vss {0.15f*wirescale}
Cw_degen degen vss {0.15f*wirescale}
Cw_unit unit vss {0.15f*wirescale}
Cw_diodesource diodesource vss {0.15f*wirescale}
Cw_mainsource0 mainsource0 vss {0.15f*wirescale}
Cw_mainsource1 mainsource1 vss {0.15f*wirescale}
Cw_mainsource2 mainsource2 vss {0.15f*wirescale}
Cw_mainsource3 mainsource3 vss {0.15f*wirescale}
Cw_mainsource4 mainsource4 vss {0.15f*wirescale}
Cw_postsource0 postsource0 vss {0.15f*wirescale}
Cw_postsource1 postsource1 vss {0.15f*wirescale}
Cw_postsource2 postsource2 vss {0.15f*wirescale}
Cw_postsource3 postsource3 vss {0.15f*wirescale}
Cw_postsource4 postsource4 vss {0.15f*wirescale}
Cw_c5b c5b vss {0.15f*wirescale}
Cw_mainsum mainsum vss {0.15f*wirescale}
Cw_postsum postsum vss {0.15f*wirescale}
Cw_mainbit0 mainbit0 vss {0.15f*wirescale}
Cw_mainbit1 mainbit1 vss {0.15f*wirescale}
Cw_mainbit2 mainbit2 vss {0.15f*wirescale}
Cw_mainbit3 mainbit3 vss {0.15f*wirescale}
Cw_mainbit4 mainbit4 vss {0.15f*wirescale}
Cw_postbit0 postbit0 vss {0.15f*wirescale}
Cw_postbit1 postbit1 vss {0.15f*wirescale}
Cw_postbit2 postbit2 vss {0.15f*wirescale}
Cw_postbit3 postbit3 vss {0.15f*wirescale}
Cw_postbit4 postbit4 vss {0.15f*wirescale}
.ends offset_dac
