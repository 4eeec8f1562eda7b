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
Rloadp vdd ckp {25k/64*rscale} ; constant-swing load for the 64-fin tail
Rloadn vdd ckn {25k/64*rscale} ; matched to Rloadp
Npairp ckn inp common vss nmos_lvt l=21n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=5.248u pdej=5.248u ; as wide as the tail, like the replica switch, so the tail sees the replica Vds
Npairn ckp inn common vss nmos_lvt l=21n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=5.248u pdej=5.248u ; matched to Npairp
Ntail common vbcs vss vss nmos_lvt l=21n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=5.248u pdej=5.248u ; 0.77 mA drives the mux input and the prescaler clock in under 5 ps

* WIRE LOADS
Cw_inp inp vss {0.15f*wirescale}
Cw_inn inn vss {0.15f*wirescale}
Cw_centre centre vss {0.15f*wirescale}
Cw_common common vss {0.15f*wirescale}
Cw_ckp ckp vss {0.15f*wirescale}
Cw_ckn ckn vss {0.15f*wirescale}
.ends clk_in
