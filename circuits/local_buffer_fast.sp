.subckt local_buffer_fast vdd vss vbcs inp inn outp outn

* INPUT STAGE
* The input pair is all that the spine and the shared ckf buffer see of a lane, so it stays small.
Rfirstp vdd firstp {25k/24*rscale} ; constant-swing load for the 24-fin tail
Rfirstn vdd firstn {25k/24*rscale} ; matched to Rfirstp
Nfirstpairp firstn inp firstcommon vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; 1.5 fF a side at tt and 1.8 fF at ff
Nfirstpairn firstp inn firstcommon vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; matched to Nfirstpairp
Nfirsttail firstcommon vbcs vss vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; as wide as the pair, 0.3 mA into the output pair's gates

* OUTPUT STAGE
* The pair is twice the tail, as in the shared buffer. A pair as wide as the tail left part of the
* current on its off side and the final stage's clock at 250 mV a side at ss with resistors 15 % low.
Routp vdd outp {25k/84*rscale} ; constant-swing load for the 84-fin tail
Routn vdd outn {25k/84*rscale} ; matched to Routp
Npairp outn firstp common vss nmos_lvt l=21n nfin=168 asej=1.542e-13 adej=1.542e-13 psej=13.78u pdej=13.78u ; steers at half the tail's density
Npairn outp firstn common vss nmos_lvt l=21n nfin=168 asej=1.542e-13 adej=1.542e-13 psej=13.78u pdej=13.78u ; matched to Npairp
Ntail common vbcs vss vss nmos_lvt l=21n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=6.888u pdej=6.888u ; 1 mA for the final stage's seven clock pairs, as the shared buffer drove them

* WIRE LOADS
Cw_firstp firstp vss {0.15f*wirescale}
Cw_firstn firstn vss {0.15f*wirescale}
Cw_firstcommon firstcommon vss {0.15f*wirescale}
Cw_common common vss {0.15f*wirescale}
Cw_outp outp vss {0.15f*wirescale}
Cw_outn outn vss {0.15f*wirescale}
.ends local_buffer_fast
