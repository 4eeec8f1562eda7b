.subckt local_buffer vdd vss vbcs inp inn outp outn

* INPUT STAGE
Rfirstp vdd firstp {25k/16*rscale} ; constant-swing load for the 16-fin tail
Rfirstn vdd firstn {25k/16*rscale} ; matched to Rfirstp
Nfirstpairp firstn inp firstcommon vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; 1.0 fF a side at tt, a small load on the first divider
Nfirstpairn firstp inn firstcommon vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; matched to Nfirstpairp
Nfirsttail firstcommon vbcs vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; 0.2 mA, the output pair is half that of the ckf buffer

* OUTPUT STAGE
Routp vdd outp {25k/42*rscale} ; constant-swing load for the 42-fin tail
Routn vdd outn {25k/42*rscale} ; matched to Routp
Npairp outn firstp common vss nmos_lvt l=21n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=6.888u pdej=6.888u ; twice the tail, as in the ckf buffer
Npairn outp firstn common vss nmos_lvt l=21n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=6.888u pdej=6.888u ; matched to Npairp
Ntail common vbcs vss vss nmos_lvt l=21n nfin=42 asej=3.856e-14 adej=3.856e-14 psej=3.444u pdej=3.444u ; 0.5 mA, the 4:2 stage's clock pairs are about half the final stage's

* WIRE LOADS
Cw_firstp firstp vss {0.15f*wirescale}
Cw_firstn firstn vss {0.15f*wirescale}
Cw_firstcommon firstcommon vss {0.15f*wirescale}
Cw_common common vss {0.15f*wirescale}
Cw_outp outp vss {0.15f*wirescale}
Cw_outn outn vss {0.15f*wirescale}
.ends local_buffer
