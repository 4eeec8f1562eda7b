.subckt slice_reference vdd vss iref vbslice

* IREF COPY
* Gated from the bias cell's iref diode, so each lane draws its own 100 uA and no lane's tail kick
* reaches another lane's reference.
Nfold fold iref foldsource vss nmos_slvt l=21n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=7.872u pdej=7.872u ; 1:1 copy of the 96-fin iref diode, 100 uA, half the bias cell's fold
Rnfold foldsource vss {2k*rscale} ; the diode's own 2k, so the copy tracks its degeneration

* FOLDING MIRROR
* The fold, the copy and the slice replica are half the bias cell's at the same densities, so every
* node sits at that half's voltage and the lane deck can start it from the bias cell's solution. The
* halved fins raise the slice current's mismatch from 2.8 % to 4.0 % at one sigma (tt).
Npfold folddrain fold pfoldsource vdd pmos_slvt l=21n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=7.872u pdej=7.872u ; half the bias cell's fold, 3:10 to the copy
Rpfold vdd pfoldsource {1.2k*rscale} ; 120 mV of degeneration at 100 uA, as the bias cell's
Rfold folddrain fold {700*rscale} ; 70 mV lift puts the copy's drain near the pad low level
Npcopy copydrain fold pcopysource vdd pmos_slvt l=21n nfin=320 asej=2.938e-13 adej=2.938e-13 psej=26.24u pdej=26.24u ; 333 uA into the half-size slice copy
Rpcopy vdd pcopysource {360*rscale} ; 3:10 of Rpfold

* SLICE REFERENCE
Nrefpair copydrain vdd refsource vss nmos_lvt l=21n nfin=56 asej=5.141e-14 adej=5.141e-14 psej=4.592u pdej=4.592u ; half the bias cell's 112-fin pair, gate at vdd
Nreftail refsource refgate vss vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; half a slice tail at a slice tail's density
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
