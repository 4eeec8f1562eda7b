.subckt bias vdd vss iref vbcs vbref

* IREF INPUT MIRROR
* Both mirrors drop part of their headroom across source resistors, because resistors match far
* better than FinFET thresholds, and the 100 uA input alone would set the slice current only to 6 %.
Niref iref iref irefsource vss nmos_slvt l=21n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=7.872u pdej=7.872u ; 96 fins for matching, about 1 uA a fin
Rniref irefsource vss {2k*rscale} ; 0.2 V of degeneration keeps Nfold saturated at ss
Nfold fold iref foldsource vss nmos_slvt l=21n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=15.74u pdej=15.74u ; 2:1 copy of the input, 200 uA
Rnfold foldsource vss {1k*rscale} ; half of Rniref

* FOLDING MIRROR
* Rfold lifts the diode's drain to the copy's drain level, and the amplifier below holds the two
* drains equal, so both pFETs see the same voltages even where the copy is near triode at ss.
Npfold folddrain fold pfoldsource vdd pmos_slvt l=21n nfin=192 asej=1.763e-13 adej=1.763e-13 psej=15.74u pdej=15.74u ; 3:10 to the copy, wide to match at low density
Rpfold vdd pfoldsource {600*rscale} ; 120 mV of degeneration lowers the fold node, so Nfold's drain stays nearer Niref's at hot FF
Rfold folddrain fold {350*rscale} ; 70 mV lift, puts the copy's drain near the pad low level
Npcopy copydrain fold pcopysource vdd pmos_slvt l=21n nfin=640 asej=5.875e-13 adej=5.875e-13 psej=52.48u pdej=52.48u ; 667 uA into the slice-half copy
Rpcopy vdd pcopysource {180*rscale} ; 3:10 of Rpfold

* SLICE REFERENCE
* A full slice half carries the slice current, so its tail matches a slice tail in fins and density.
Nrefpair copydrain vdd refsource vss nmos_lvt l=21n nfin=112 asej=1.028e-13 adej=1.028e-13 psej=9.184u pdej=9.184u ; LVT like a slice pair, 112 fins against 128 because its gate is at vdd, 9 mV above a slice's at ss
Nreftail refsource refgate vss vss nmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; slice tail
Rfilter refgate vbref {2k*rscale} ; gate-line filter, carries no DC so vbref equals the reference voltage
Cfilter vbref vss {200f*cscale} ; holds vbref against tail kick-back, 0.4 ns with Rfilter

* COPY DRAIN AMPLIFIER
* The amplifier moves the tail gate until the copy's drain meets the diode's drain. Ccopy makes the
* copy act as a diode above the amplifier's bandwidth. The pair and its load are RVT because at FF,
* 125 C and 0.735 V the input sits near 0.53 V while the tail gate needs 0.43 V.
Ncopyinp copymirror copydrain copyamptail vss nmos_rvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; 32 fins keep the drain offset near 6 mV, RVT for output reach at hot FF
Ncopyinn refgate folddrain copyamptail vss nmos_rvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; matched to Ncopyinp
Ncopymirror copymirror copymirror vdd vdd pmos_rvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; 16 fins for matching, RVT puts its gate near the output level at hot FF
Ncopyout refgate copymirror vdd vdd pmos_rvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; matched to Ncopymirror
Ncopyamptail copyamptail iref copyampsource vss nmos_slvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=0.984u pdej=0.984u ; about 27 uA at tt with the 4k source resistor
Rcopyamptail copyampsource vss {4k*rscale} ; a quarter of 12:96 of Rniref, for the tail's headroom under the RVT pair at cold SS
Ccopy copydrain refgate {200f*cscale} ; couples gate and drain above the amplifier's bandwidth

* SWING TARGET
Rtop vdd target {30k*rscale} ; 3:4 divider puts the target 0.3/0.7 of vdd below vdd at 10 uA
Rbottom target vss {40k*rscale} ; other leg of the 3:4 divider

* REPLICA HALF CIRCUIT
Rload vdd replica {3125*rscale} ; 25k/8 for the 8-fin tail
Nswitch replica vdd common vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; on switch as wide as the tail, gate at the CML high level
Ntail common vbcs vss vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; 8 fins keep the replica near 0.1 mA

* ERROR AMPLIFIER
Ninp mirror target amptail vss nmos_slvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; SLVT pair keeps its tail out of triode at a 0.4 V input
Ninn stage1 replica amptail vss nmos_slvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matched to Ninp
Nmirror mirror mirror vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; 2 fins carry half the 50 uA tail
Nout stage1 mirror vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matched to Nmirror
Namptail amptail vbref vss vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; 3 fins on vbref give about 50 uA
Ndrive vbcs stage1 vdd vdd pmos_lvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; 6 fins against the 2-fin sink hold the drop within 2 % at every corner
Nsink vbcs vbref vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; 33 uA pull-down, enough slew back after start-up
Ccomp vbcs vss {400f*cscale} ; load compensation makes vbcs the dominant pole, settles in 5 ns at ss

* WIRE LOADS
Cw_iref iref vss {0.15f*wirescale}
Cw_irefsource irefsource vss {0.15f*wirescale}
Cw_fold fold vss {0.15f*wirescale}
Cw_foldsource foldsource vss {0.15f*wirescale}
Cw_pfoldsource pfoldsource vss {0.15f*wirescale}
Cw_pcopysource pcopysource vss {0.15f*wirescale}
Cw_folddrain folddrain vss {0.15f*wirescale}
Cw_copydrain copydrain vss {0.15f*wirescale}
Cw_refsource refsource vss {0.15f*wirescale}
Cw_refgate refgate vss {0.15f*wirescale}
Cw_vbref vbref vss {0.15f*wirescale}
Cw_copymirror copymirror vss {0.15f*wirescale}
Cw_copyamptail copyamptail vss {0.15f*wirescale}
Cw_copyampsource copyampsource vss {0.15f*wirescale}
Cw_target target vss {0.15f*wirescale}
Cw_replica replica vss {0.15f*wirescale}
Cw_common common vss {0.15f*wirescale}
Cw_mirror mirror vss {0.15f*wirescale}
Cw_stage1 stage1 vss {0.15f*wirescale}
Cw_amptail amptail vss {0.15f*wirescale}
Cw_vbcs vbcs vss {0.15f*wirescale}
.ends bias
