.subckt sense_cmp vdd vss txp txn cmpclk swap1 swap0 trim5 trim4 trim3 trim2 trim1 trim0 cmpout

* SWAP DECODE
* Static control, minimum size throughout
* crossp routes txn to inp (state 01), straightn routes txn to inn (state 00)
Nswap0bp swap0b swap0 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nswap0bn swap0b swap0 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Ncrossp1 crossx swap0b vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Ncrossp2 crossp swap1 crossx vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Ncrossn1 crossp swap0b vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Ncrossn2 crossp swap1 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Ncrossbp crosspb crossp vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Ncrossbn crosspb crossp vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nstrp1 strx swap0 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nstrp2 straightn swap1 strx vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nstrn1 straightn swap0 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nstrn2 straightn swap1 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nstrbp straightnb straightn vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nstrbn straightnb straightn vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u

* SWAP GATES
* The pFET carries most of the signal because the pads sit within 0.25 V of vdd
Ntpsp inp crossp txp vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; about 3 kohm at 0.45 V pad, 10 ps with the input gate
Ntpsn inp crosspb txp vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; helps only at the low pad level, kept small for pad load
Ntnsp inp crosspb txn vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matches the straight path
Ntnsn inp crossp txn vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matches the straight path
Nnnsp inn straightnb txn vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matches the inp path
Nnnsn inn straightn txn vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matches the inp path
Nnpsp inn straightn txp vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matches the inp path
Nnpsn inn straightnb txp vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matches the inp path

* STROBE BUFFER
Nclkbp clkb cmpclk vdd vdd pmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; keeps the cmpclk load near 0.3 fF
Nclkbn clkb cmpclk vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; keeps the cmpclk load near 0.3 fF
Nclkip clki clkb vdd vdd pmos_lvt l=21n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=0.82u pdej=0.82u ; fanout of 4 into 40 fins of tail and precharge gates
Nclkin clki clkb vss vss nmos_lvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; fanout of 4 into 40 fins of tail and precharge gates

* STRONGARM LATCH
Ntail tail clki vss vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; pulls the tail to ground within 50 ps of the strobe
Ninp intp inp tail vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; 4.4 mV threshold sigma per side
Ninn intn inn tail vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; 4.4 mV threshold sigma per side
Nlatnn latn latp intp vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; regeneration gain, a quarter of the input pair
Nlatpn latp latn intn vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; regeneration gain, a quarter of the input pair
Nlatnp latn latp vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matches the nFET latch pair
Nlatpp latp latn vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matches the nFET latch pair
Npreip intp clki vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; restores the node well inside the 1 ns precharge
Nprein intn clki vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; restores the node well inside the 1 ns precharge
Nprelp latn clki vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; restores the node well inside the 1 ns precharge
Npreln latp clki vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; restores the node well inside the 1 ns precharge

* OFFSET TRIM DECODE
* Static control, minimum size throughout
* A control line low turns its varactor on, so positive codes load intp and raise the flip point
Ntsignp trimsb trim5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Ntsignn trimsb trim5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp0pa vctp0 trim0 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp0pb vctp0 trimsb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp0na vctp0 trim0 vsp0 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp0nb vsp0 trimsb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp1pa vctp1 trim1 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp1pb vctp1 trimsb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp1na vctp1 trim1 vsp1 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp1nb vsp1 trimsb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp2pa vctp2 trim2 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp2pb vctp2 trimsb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp2na vctp2 trim2 vsp2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp2nb vsp2 trimsb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp3pa vctp3 trim3 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp3pb vctp3 trimsb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp3na vctp3 trim3 vsp3 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp3nb vsp3 trimsb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp4pa vctp4 trim4 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp4pb vctp4 trimsb vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp4na vctp4 trim4 vsp4 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvp4nb vsp4 trimsb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn0pa vctn0 trim0 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn0pb vctn0 trim5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn0na vctn0 trim0 vsn0 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn0nb vsn0 trim5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn1pa vctn1 trim1 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn1pb vctn1 trim5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn1na vctn1 trim1 vsn1 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn1nb vsn1 trim5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn2pa vctn2 trim2 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn2pb vctn2 trim5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn2na vctn2 trim2 vsn2 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn2nb vsn2 trim5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn3pa vctn3 trim3 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn3pb vctn3 trim5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn3na vctn3 trim3 vsn3 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn3nb vsn3 trim5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn4pa vctn4 trim4 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn4pb vctn4 trim5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn4na vctn4 trim4 vsn4 vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u
Nvn4nb vsn4 trim5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u

* OFFSET TRIM VARACTORS
* Gate on the integrating node and channel on the control line, so the wire loads of the control lines stay off intp and intn
Nvarp0 vctp0 intp vctp0 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; trim LSB, two fins so code 31 reaches 1.25 times the worst seed at ss
Nvarp1 vctp1 intp vctp1 vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; binary weight
Nvarp2 vctp2 intp vctp2 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; binary weight
Nvarp3 vctp3 intp vctp3 vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; binary weight
Nvarp4 vctp4 intp vctp4 vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; binary weight
Nvarn0 vctn0 intn vctn0 vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; trim LSB, two fins so code 31 reaches 1.25 times the worst seed at ss
Nvarn1 vctn1 intn vctn1 vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; binary weight
Nvarn2 vctn2 intn vctn2 vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; binary weight
Nvarn3 vctn3 intn vctn3 vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; binary weight
Nvarn4 vctn4 intn vctn4 vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; binary weight

* CONTROL LINE DECOUPLING
* Hold each control line with its own capacitor. Without them the varactors kick the lines by 0.13 V at the strobe, and the unequal NAND pull-ups at code 0 turned that into a 4 mV offset
Cdec_vctp0 vctp0 vss {1f*cscale} ; about 0.5 fF per varactor fin holds the kick under 10 mV
Cdec_vctp1 vctp1 vss {2f*cscale} ; about 0.5 fF per varactor fin holds the kick under 10 mV
Cdec_vctp2 vctp2 vss {4f*cscale} ; about 0.5 fF per varactor fin holds the kick under 10 mV
Cdec_vctp3 vctp3 vss {8f*cscale} ; about 0.5 fF per varactor fin holds the kick under 10 mV
Cdec_vctp4 vctp4 vss {16f*cscale} ; about 0.5 fF per varactor fin holds the kick under 10 mV
Cdec_vctn0 vctn0 vss {1f*cscale} ; about 0.5 fF per varactor fin holds the kick under 10 mV
Cdec_vctn1 vctn1 vss {2f*cscale} ; about 0.5 fF per varactor fin holds the kick under 10 mV
Cdec_vctn2 vctn2 vss {4f*cscale} ; about 0.5 fF per varactor fin holds the kick under 10 mV
Cdec_vctn3 vctn3 vss {8f*cscale} ; about 0.5 fF per varactor fin holds the kick under 10 mV
Cdec_vctn4 vctn4 vss {16f*cscale} ; about 0.5 fF per varactor fin holds the kick under 10 mV

* OUTPUT LATCH
* latn falls when inp wins, and the NOR latch holds the decision through the next precharge
Nsetp setx latn vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; same load on both latch nodes
Nsetn setx latn vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; same load on both latch nodes
Nrstp rstx latp vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; same load on both latch nodes
Nrstn rstx latp vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; same load on both latch nodes
Nqp1 qx rstx vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; series pFETs of the NOR
Nqp2 q qb qx vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; series pFETs of the NOR
Nqn1 q rstx vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; NOR pull-down
Nqn2 q qb vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; NOR pull-down
Nqbp1 qbx setx vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; series pFETs of the NOR
Nqbp2 qb q qbx vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; series pFETs of the NOR
Nqbn1 qb setx vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; NOR pull-down
Nqbn2 qb q vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; NOR pull-down
Noutp cmpout qb vdd vdd pmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; drives a flip-flop input and the route to the logic
Noutn cmpout qb vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; drives a flip-flop input and the route to the logic

* WIRE LOADS
Cw_swap0b swap0b vss {0.15f*wirescale}
Cw_crossx crossx vss {0.15f*wirescale}
Cw_crossp crossp vss {0.15f*wirescale}
Cw_crosspb crosspb vss {0.15f*wirescale}
Cw_strx strx vss {0.15f*wirescale}
Cw_straightn straightn vss {0.15f*wirescale}
Cw_straightnb straightnb vss {0.15f*wirescale}
Cw_inp inp vss {0.15f*wirescale}
Cw_inn inn vss {0.15f*wirescale}
Cw_clkb clkb vss {0.15f*wirescale}
Cw_clki clki vss {0.15f*wirescale}
Cw_tail tail vss {0.15f*wirescale}
Cw_intp intp vss {0.15f*wirescale}
Cw_intn intn vss {0.15f*wirescale}
Cw_latn latn vss {0.15f*wirescale}
Cw_latp latp vss {0.15f*wirescale}
Cw_trimsb trimsb vss {0.15f*wirescale}
Cw_vctp0 vctp0 vss {0.15f*wirescale}
Cw_vctp1 vctp1 vss {0.15f*wirescale}
Cw_vctp2 vctp2 vss {0.15f*wirescale}
Cw_vctp3 vctp3 vss {0.15f*wirescale}
Cw_vctp4 vctp4 vss {0.15f*wirescale}
Cw_vctn0 vctn0 vss {0.15f*wirescale}
Cw_vctn1 vctn1 vss {0.15f*wirescale}
Cw_vctn2 vctn2 vss {0.15f*wirescale}
Cw_vctn3 vctn3 vss {0.15f*wirescale}
Cw_vctn4 vctn4 vss {0.15f*wirescale}
Cw_vsp0 vsp0 vss {0.15f*wirescale}
Cw_vsp1 vsp1 vss {0.15f*wirescale}
Cw_vsp2 vsp2 vss {0.15f*wirescale}
Cw_vsp3 vsp3 vss {0.15f*wirescale}
Cw_vsp4 vsp4 vss {0.15f*wirescale}
Cw_vsn0 vsn0 vss {0.15f*wirescale}
Cw_vsn1 vsn1 vss {0.15f*wirescale}
Cw_vsn2 vsn2 vss {0.15f*wirescale}
Cw_vsn3 vsn3 vss {0.15f*wirescale}
Cw_vsn4 vsn4 vss {0.15f*wirescale}
Cw_setx setx vss {0.15f*wirescale}
Cw_rstx rstx vss {0.15f*wirescale}
Cw_qx qx vss {0.15f*wirescale}
Cw_q q vss {0.15f*wirescale}
Cw_qbx qbx vss {0.15f*wirescale}
Cw_qb qb vss {0.15f*wirescale}
Cw_cmpout cmpout vss {0.15f*wirescale}

.ends sense_cmp
