.subckt offset_dac vdd vss vbref c5 c4 c3 c2 c1 c0 mainp mainn postp postn

* UNIT REFERENCE
Nref pref vbref vss vss nmos_lvt l=21n nfin=2 ; 53 uA from vbref, smallest mirror of the slice density
Npdiode pref pref vdd vdd pmos_lvt l=21n nfin=8 ; divides the reference by four
Npmirror unit pref vdd vdd pmos_lvt l=21n nfin=2 ; 13.3 uA into the unit diode
Nudiode unit unit vss vss nmos_lvt l=21n nfin=4 ; 3.3 uA a fin sets the 0.5 mV pad step

* SIGN
Nsigninvp c5b c5 vdd vdd pmos_lvt l=21n nfin=1 ; static control, minimum size
Nsigninvn c5b c5 vss vss nmos_lvt l=21n nfin=1 ; static control, minimum size

* MAIN STREAM BITS
Nmainswitch0 mainsum c0 mainbit0 vss nmos_lvt l=21n nfin=1 ; switch on top keeps the unit tails at vss, scaled with its bit
Nmaintail0 mainbit0 unit vss vss nmos_lvt l=21n nfin=1 ; binary weight 1 of the unit
Nmainswitch1 mainsum c1 mainbit1 vss nmos_lvt l=21n nfin=2 ; switch on top keeps the unit tails at vss, scaled with its bit
Nmaintail1 mainbit1 unit vss vss nmos_lvt l=21n nfin=2 ; binary weight 2 of the unit
Nmainswitch2 mainsum c2 mainbit2 vss nmos_lvt l=21n nfin=4 ; switch on top keeps the unit tails at vss, scaled with its bit
Nmaintail2 mainbit2 unit vss vss nmos_lvt l=21n nfin=4 ; binary weight 4 of the unit
Nmainswitch3 mainsum c3 mainbit3 vss nmos_lvt l=21n nfin=8 ; switch on top keeps the unit tails at vss, scaled with its bit
Nmaintail3 mainbit3 unit vss vss nmos_lvt l=21n nfin=8 ; binary weight 8 of the unit
Nmainswitch4 mainsum c4 mainbit4 vss nmos_lvt l=21n nfin=16 ; switch on top keeps the unit tails at vss, scaled with its bit
Nmaintail4 mainbit4 unit vss vss nmos_lvt l=21n nfin=16 ; binary weight 16 of the unit

* POST STREAM BITS
Npostswitch0 postsum c0 postbit0 vss nmos_lvt l=21n nfin=1 ; switch on top keeps the unit tails at vss, scaled with its bit
Nposttail0 postbit0 unit vss vss nmos_lvt l=21n nfin=1 ; binary weight 1 of the unit
Npostswitch1 postsum c1 postbit1 vss nmos_lvt l=21n nfin=2 ; switch on top keeps the unit tails at vss, scaled with its bit
Nposttail1 postbit1 unit vss vss nmos_lvt l=21n nfin=2 ; binary weight 2 of the unit
Npostswitch2 postsum c2 postbit2 vss nmos_lvt l=21n nfin=4 ; switch on top keeps the unit tails at vss, scaled with its bit
Nposttail2 postbit2 unit vss vss nmos_lvt l=21n nfin=4 ; binary weight 4 of the unit
Npostswitch3 postsum c3 postbit3 vss nmos_lvt l=21n nfin=8 ; switch on top keeps the unit tails at vss, scaled with its bit
Nposttail3 postbit3 unit vss vss nmos_lvt l=21n nfin=8 ; binary weight 8 of the unit
Npostswitch4 postsum c4 postbit4 vss nmos_lvt l=21n nfin=16 ; switch on top keeps the unit tails at vss, scaled with its bit
Nposttail4 postbit4 unit vss vss nmos_lvt l=21n nfin=16 ; binary weight 16 of the unit

* STEERING
* A positive code (c5 low) pulls mainn and postp down, which raises txp against txn through both streams.
Nmainpos mainn c5b mainsum vss nmos_lvt l=21n nfin=4 ; carries about 100 uA at full scale with a small drop
Nmainneg mainp c5 mainsum vss nmos_lvt l=21n nfin=4 ; carries about 100 uA at full scale with a small drop
Npostpos postp c5b postsum vss nmos_lvt l=21n nfin=4 ; carries about 100 uA at full scale with a small drop
Npostneg postn c5 postsum vss nmos_lvt l=21n nfin=4 ; carries about 100 uA at full scale with a small drop

* WIRE LOADS
Cw_pref pref vss {0.15f*wirescale}
Cw_unit unit vss {0.15f*wirescale}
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
