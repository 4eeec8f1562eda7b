.subckt clk_in vdd vss padp padn vbcs ckp ckn

* AC COUPLING AND TERMINATION
Ccouplep padp inp {1p*cscale} ; 13 ohm at 12.5 GHz against the 100 ohm termination
Ccouplen padn inn {1p*cscale} ; matched to Ccouplep
Rtermp inp centre {50*rscale} ; half of the 100 ohm differential termination
Rtermn inn centre {50*rscale} ; other half
Rcentretop vdd centre {2k*rscale} ; 2k over 12k puts the centre tap at 6/7 of vdd, the input common mode of the pair
Rcentrebottom centre vss {12k*rscale} ; lower leg of the centre-tap divider, 50 uA in all
Ccentre centre vss {500f*cscale} ; common-mode ground for the termination, settles in 1 ns with the 1.7k divider

* CML BUFFER ON VBCS
* The bench clock gives the pair only 0.2 V of differential drive at its crests. A pair as wide as
* the tail left about 16 % of the tail current on its off side there, and the prescaler clock swung
* 191 mV a side at ss with passives 0.85. The pair is now 2.7 times the tail. The loads sit 9 % above
* the replica ratio, because at ff, 125 C and 0.665 V a wider pair gained little more swing.
Rloadp vdd ckp {25k/44*rscale} ; 9 % above the replica ratio for the 48-fin tail
Rloadn vdd ckn {25k/44*rscale} ; matched to Rloadp
Npairp ckn inp common vss nmos_lvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; 2.7 times the tail, so the 0.2 V crests steer it at low density
Npairn ckp inn common vss nmos_lvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; matched to Npairp
Ntail common vbcs vss vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; 0.62 mA at tt drives the mux input and the prescaler clock

* WIRE LOADS
Cw_inp inp vss {0.15f*wirescale}
Cw_inn inn vss {0.15f*wirescale}
Cw_centre centre vss {0.15f*wirescale}
Cw_common common vss {0.15f*wirescale}
Cw_ckp ckp vss {0.15f*wirescale}
Cw_ckn ckn vss {0.15f*wirescale}
.ends clk_in
