.subckt bias_replica vdd vss vbref vbcs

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

* LOAD COMPENSATION
* The lane's pre-driver tails hang on this node alone, so a lane leaving idle kicks its own vbcs
* and never the clock path's.
Ccomp vbcs vss {400f*cscale} ; dominant pole, settles in 5 ns at ss

* WIRE LOADS
Cw_target target vss {0.15f*wirescale}
Cw_replica replica vss {0.15f*wirescale}
Cw_common common vss {0.15f*wirescale}
Cw_mirror mirror vss {0.15f*wirescale}
Cw_stage1 stage1 vss {0.15f*wirescale}
Cw_amptail amptail vss {0.15f*wirescale}
Cw_vbcs vbcs vss {0.15f*wirescale}
.ends bias_replica
