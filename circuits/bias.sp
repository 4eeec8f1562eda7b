.subckt bias vdd vss iref vbcs vbref

* SLICE REFERENCE
* iref runs through a 6:40 copy of a slice half, so the reference tail sits at the Vds of the slice
* tails with their pair on. The pair copy's gate is at vdd like an on pair's gate.
Nrefpair iref vdd refsource vss nmos_slvt l=21n nfin=14 ; 96 fins scaled by 6:40, rounded down
Nreftail refsource vbref vss vss nmos_lvt l=21n nfin=6 ; 40-fin slice tail scaled by 6:40
Rfilter iref vbref {2k*rscale} ; gate-line filter, carries no DC so vbref equals the reference voltage
Cfilter vbref vss {200f*cscale} ; holds vbref against tail kick-back, 0.4 ns with Rfilter

* SWING TARGET
Rtop vdd target {30k*rscale} ; 3:4 divider puts the target 0.3/0.7 of vdd below vdd at 10 uA
Rbottom target vss {40k*rscale} ; other leg of the 3:4 divider

* REPLICA HALF CIRCUIT
Rload vdd replica {3125*rscale} ; 25k/8 for the 8-fin tail
Nswitch replica vdd common vss nmos_lvt l=21n nfin=8 ; on switch as wide as the tail, gate at the CML high level
Ntail common vbcs vss vss nmos_lvt l=21n nfin=8 ; 8 fins keep the replica near 0.1 mA

* ERROR AMPLIFIER
Ninp mirror target amptail vss nmos_slvt l=21n nfin=4 ; SLVT pair keeps its tail out of triode at a 0.4 V input
Ninn stage1 replica amptail vss nmos_slvt l=21n nfin=4 ; matched to Ninp
Nmirror mirror mirror vdd vdd pmos_lvt l=21n nfin=2 ; 2 fins carry half the 50 uA tail
Nout stage1 mirror vdd vdd pmos_lvt l=21n nfin=2 ; matched to Nmirror
Namptail amptail vbref vss vss nmos_lvt l=21n nfin=3 ; 3 fins on vbref give about 50 uA
Ndrive vbcs stage1 vdd vdd pmos_lvt l=21n nfin=6 ; 6 fins against the 2-fin sink hold the drop within 2 % at every corner
Nsink vbcs vbref vss vss nmos_lvt l=21n nfin=2 ; 33 uA pull-down, enough slew back after start-up
Ccomp vbcs vss {400f*cscale} ; load compensation makes vbcs the dominant pole, settles in 5 ns at ss

* WIRE LOADS
Cw_iref iref vss {0.15f*wirescale}
Cw_vbref vbref vss {0.15f*wirescale}
Cw_refsource refsource vss {0.15f*wirescale}
Cw_target target vss {0.15f*wirescale}
Cw_replica replica vss {0.15f*wirescale}
Cw_common common vss {0.15f*wirescale}
Cw_mirror mirror vss {0.15f*wirescale}
Cw_stage1 stage1 vss {0.15f*wirescale}
Cw_amptail amptail vss {0.15f*wirescale}
Cw_vbcs vbcs vss {0.15f*wirescale}
.ends bias
