.subckt slice_reference vdd vss iref vbslice

* IREF COPY
* Gated from the bias cell's iref diode, so each lane draws its own 200 uA and no lane's tail kick
* reaches another lane's reference.
Nfold fold iref foldsource vss nmos_slvt l=21n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=15.74u pdej=15.74u ; 2:1 copy of the 96-fin iref diode, 200 uA, as the bias cell's
Rnfold foldsource vss {1k*rscale} ; half of the diode's 2k, so the copy tracks its degeneration

* FOLDING MIRROR
Npfold folddrain fold pfoldsource vdd pmos_slvt l=21n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=15.74u pdej=15.74u ; as the bias cell's fold, 3:10 to the copy
Rpfold vdd pfoldsource {600*rscale} ; 120 mV of degeneration, as the bias cell's
Rfold folddrain fold {350*rscale} ; 70 mV lift puts the copy's drain near the pad low level
Npcopy copydrain fold pcopysource vdd pmos_slvt l=21n nfin=640 asej=5.875e-13 adej=5.875e-13 psej=52.48u pdej=52.48u ; 667 uA into the slice-half copy, one slice's current
Rpcopy vdd pcopysource {180*rscale} ; 3:10 of Rpfold

* SLICE REFERENCE
Nrefpair copydrain vdd refsource vss nmos_lvt l=21n nfin=112 asej=1.028e-13 adej=1.028e-13 psej=9.184u pdej=9.184u ; slice pair with its gate at vdd, 112 fins as the bias cell's
Nreftail refsource refgate vss vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; a slice tail, 48 fins
Rfilter refgate vbslice {2k*rscale} ; gate-line filter, carries no DC
Cfilter vbslice vss {200f*cscale} ; holds vbslice against this lane's own tail kick-back, 0.4 ns with Rfilter

* COPY DRAIN AMPLIFIER
* Ccopy makes the copy act as a diode above the amplifier's bandwidth.
Ncopyinp copymirror copydrain copyamptail vss nmos_rvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; 32 fins keep the drain offset near 6 mV, RVT for output reach at hot FF
Ncopyinn refgate folddrain copyamptail vss nmos_rvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; matched to Ncopyinp
Ncopymirror copymirror copymirror vdd vdd pmos_rvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; 16 fins for matching
Ncopyout refgate copymirror vdd vdd pmos_rvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; matched to Ncopymirror
Ncopyamptail copyamptail iref copyampsource vss nmos_slvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=0.984u pdej=0.984u ; about 27 uA at tt from the iref diode
Rcopyamptail copyampsource vss {4k*rscale} ; a quarter of 12:96 of the diode's 2k, for headroom at cold SS
Ccopy copydrain refgate {200f*cscale} ; couples gate and drain above the amplifier's bandwidth

* WIRE LOADS
Cw_fold fold vss {0.15f*wirescale}
Cw_foldsource foldsource vss {0.15f*wirescale}
Cw_pfoldsource pfoldsource vss {0.15f*wirescale}
Cw_pcopysource pcopysource vss {0.15f*wirescale}
Cw_folddrain folddrain vss {0.15f*wirescale}
Cw_copydrain copydrain vss {0.15f*wirescale}
Cw_refsource refsource vss {0.15f*wirescale}
Cw_refgate refgate vss {0.15f*wirescale}
Cw_vbslice vbslice vss {0.15f*wirescale}
Cw_copymirror copymirror vss {0.15f*wirescale}
Cw_copyamptail copyamptail vss {0.15f*wirescale}
Cw_copyampsource copyampsource vss {0.15f*wirescale}
.ends slice_reference
