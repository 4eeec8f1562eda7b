.subckt div2_fanout vdd vss ckp ckn rst qp qn

* RESET RETIMING
* rst sets both retiming latches at once and is sampled on the rising clock edge. The second latch
* lets the master go only while the clock is high, when it holds, so the master tracks for a whole
* low phase before the edge that starts the divider. The slave reset stays on rst, because the
* master holds 0 whenever rst falls.
Nrstinvp rstb rst vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; minimum inverter, two latch gates are its load
Nrstinvn rstb rst vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matched to Nrstinvp
Rsamplep vdd samplep {6.4k*rscale} ; 0.1 mA latches, the swing takes the next gates below 0.25 V at ss
Rsamplen vdd samplen {6.4k*rscale} ; matched to Rsamplep
Nsampletrackp samplen rst sampletrack vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; CMOS input switches the pair fully
Nsampletrackn samplep rstb sampletrack vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Nsampletrackp
Nsampleholdp samplen samplep samplehold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; hold pair equal to the tracking pair
Nsampleholdn samplep samplen samplehold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Nsampleholdp
Nsampleclocktrack sampletrack ckn vss vss nmos_rvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; transparent while ck low, small clock load
Nsampleclockhold samplehold ckp vss vss nmos_rvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=0.41u pdej=0.41u ; stronger than the track device against its leakage at the clock low
Nsampleset samplen rst vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; sets the latch in reset whatever the clock does

Rreleasep vdd releasep {12.8k*rscale} ; half the sampling latch current, it has a whole clock-high phase to move
Rreleasen vdd releasen {12.8k*rscale} ; matched to Rreleasep
Nreleasetrackp releasen samplep releasetrack vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; same as the sampling latch
Nreleasetrackn releasep samplen releasetrack vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Nreleasetrackp
Nreleaseholdp releasen releasep releasehold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; hold pair equal to the tracking pair
Nreleaseholdn releasep releasen releasehold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Nreleaseholdp
Nreleaseclocktrack releasetrack ckp vss vss nmos_rvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; transparent while ck high
Nreleaseclockhold releasehold ckn vss vss nmos_rvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=0.41u pdej=0.41u ; stronger than the track device, as in the sampling latch
Nreleaseset releasen rst vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; sets the latch in reset whatever the clock does
Nheldp held releasen vdd vdd pmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; with the RVT nFET it trips near 0.45 V, midway in the latch swing
Nheldn held releasen vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; pulls the master reset gate down within the clock-high phase

* MASTER LATCH, TRANSPARENT WHILE CK LOW
Rmp vdd mp {1600*rscale} ; 1.6k keeps the hold loop gain above 1 at the hot slow corner
Rmn vdd mn {1600*rscale} ; matched to Rmp
Nmastertrackp mn qn mastertrack vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; half the hold pair, it only has to steer its own clock device
Nmastertrackn mp qp mastertrack vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; matched to Nmastertrackp
Nmasterholdp mn mp masterhold vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; low density gives the hold loop a gain above 1 at hot ss
Nmasterholdn mp mn masterhold vss nmos_lvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; matched to Nmasterholdp
Nmasterclocktrack mastertrack ckn vss vss nmos_rvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=0.984u pdej=0.984u ; RVT for the on/off ratio at a 0.4 V clock low, smaller than the hold side
Nmasterclockhold masterhold ckp vss vss nmos_rvt l=21n nfin=20 asej=1.836e-14 adej=1.836e-14 psej=1.64u pdej=1.64u ; 20 against 12 keeps the held state against track leakage at 0.2 V clock swing
Nmasterreset mp held vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; outsinks the 0.3 mA latch current so m reads 0 against the tracking pair

* SLAVE LATCH, TRANSPARENT WHILE CK HIGH
* In the pair the slave drives the next divider and two spines into both lanes, about twice the
* single lane's load. Its loads are lower than div2's and its devices larger in step, so the swing
* stays near div2's while the output time constant falls.
Rqp vdd qp {1150*rscale} ; 1150 against div2's 1.6k for the output edge into the doubled load
Rqn vdd qn {1150*rscale} ; matched to Rqp
Nslavetrackp qn mp slavetrack vss nmos_lvt l=21n nfin=22 asej=2.020e-14 adej=2.020e-14 psej=1.804u pdej=1.804u ; grown with the track clock device, about div2's current a fin
Nslavetrackn qp mn slavetrack vss nmos_lvt l=21n nfin=22 asej=2.020e-14 adej=2.020e-14 psej=1.804u pdej=1.804u ; matched to Nslavetrackp
Nslaveholdp qn qp slavehold vss nmos_lvt l=21n nfin=44 asej=4.039e-14 adej=4.039e-14 psej=3.608u pdej=3.608u ; twice the tracking pair, as in div2
Nslaveholdn qp qn slavehold vss nmos_lvt l=21n nfin=44 asej=4.039e-14 adej=4.039e-14 psej=3.608u pdej=3.608u ; matched to Nslaveholdp
Nslaveclocktrack slavetrack ckp vss vss nmos_rvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; 16 against 12, the current rises about as the load falls
Nslaveclockhold slavehold ckn vss vss nmos_rvt l=21n nfin=28 asej=2.570e-14 adej=2.570e-14 psej=2.296u pdej=2.296u ; 28 against 20, ckp then sees 44 fins and ckn 48 with the reset latches
Nslavereset qp rst vss vss nmos_lvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; grown with the slave current, so qp still reads low in reset

* WIRE LOADS
Cw_mp mp vss {0.15f*wirescale}
Cw_mn mn vss {0.15f*wirescale}
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_mastertrack mastertrack vss {0.15f*wirescale}
Cw_masterhold masterhold vss {0.15f*wirescale}
Cw_slavetrack slavetrack vss {0.15f*wirescale}
Cw_slavehold slavehold vss {0.15f*wirescale}
Cw_rstb rstb vss {0.15f*wirescale}
Cw_samplep samplep vss {0.15f*wirescale}
Cw_samplen samplen vss {0.15f*wirescale}
Cw_sampletrack sampletrack vss {0.15f*wirescale}
Cw_samplehold samplehold vss {0.15f*wirescale}
Cw_releasep releasep vss {0.15f*wirescale}
Cw_releasen releasen vss {0.15f*wirescale}
Cw_releasetrack releasetrack vss {0.15f*wirescale}
Cw_releasehold releasehold vss {0.15f*wirescale}
Cw_held held vss {0.15f*wirescale}
.ends div2_fanout
