.subckt div2_slow vdd vss ckp ckn rst qp qn

* RESET RETIMING
* rst sets both retiming latches at once and is sampled on the rising clock edge. The second latch
* lets the master go only while the clock is high, when it holds, so the master tracks for a whole
* low phase before the edge that starts the divider. The slave reset stays on rst, because the
* master holds 0 whenever rst falls.
Nrstinvp rstb rst vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; minimum inverter, two latch gates are its load
Nrstinvn rstb rst vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matched to Nrstinvp
Rsamplep vdd samplep {12.8k*rscale} ; half of div2's current with half its devices, so the latch keeps div2's speed
Rsamplen vdd samplen {12.8k*rscale} ; matched to Rsamplep
Nsampletrackp samplen rst sampletrack vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; half of div2's, at its current density
Nsampletrackn samplep rstb sampletrack vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matched to Nsampletrackp
Nsampleholdp samplen samplep samplehold vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; hold pair equal to the tracking pair
Nsampleholdn samplep samplen samplehold vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matched to Nsampleholdp
Nsampleclocktrack sampletrack ckn vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; transparent while ck low, small clock load
Nsampleclockhold samplehold ckp vss vss nmos_rvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; stronger than the track device against its leakage at the clock low
Nsampleset samplen rst vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; sets the latch in reset whatever the clock does

Rreleasep vdd releasep {25.6k*rscale} ; half the sampling latch current, it has a whole clock-high phase to move
Rreleasen vdd releasen {25.6k*rscale} ; matched to Rreleasep
Nreleasetrackp releasen samplep releasetrack vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; same as the sampling latch
Nreleasetrackn releasep samplen releasetrack vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matched to Nreleasetrackp
Nreleaseholdp releasen releasep releasehold vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; hold pair equal to the tracking pair
Nreleaseholdn releasep releasen releasehold vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matched to Nreleaseholdp
Nreleaseclocktrack releasetrack ckp vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; transparent while ck high
Nreleaseclockhold releasehold ckn vss vss nmos_rvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; stronger than the track device, as in the sampling latch
Nreleaseset releasen rst vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; sets the latch in reset whatever the clock does
Nheldp held releasen vdd vdd pmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; with the RVT nFET it trips near 0.45 V, midway in the latch swing
Nheldn held releasen vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; pulls the master reset gate down within the clock-high phase

* MASTER LATCH, TRANSPARENT WHILE CK LOW
Rmp vdd mp {6.4k*rscale} ; a quarter of div2's current at its swing, the output rate is 1.5625 GHz or less
Rmn vdd mn {6.4k*rscale} ; matched to Rmp
Nmastertrackp mn qn mastertrack vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; a quarter of div2, so the hold loop gain is div2's
Nmastertrackn mp qp mastertrack vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matched to Nmastertrackp
Nmasterholdp mn mp masterhold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; twice the tracking pair, as in div2
Nmasterholdn mp mn masterhold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Nmasterholdp
Nmasterclocktrack mastertrack ckn vss vss nmos_rvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; a quarter of div2's 12
Nmasterclockhold masterhold ckp vss vss nmos_rvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=0.41u pdej=0.41u ; a quarter of div2's 20, against track leakage at a low clock swing
Nmasterreset mp held vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; outsinks the 75 uA latch current so m reads 0 against the tracking pair

* SLAVE LATCH, TRANSPARENT WHILE CK HIGH
Rqp vdd qp {6.4k*rscale} ; as the master, 48 tree fins a phase settle within about a sixth of a ck84 half period
Rqn vdd qn {6.4k*rscale} ; matched to Rqp
Nslavetrackp qn mp slavetrack vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; same as the master pair
Nslavetrackn qp mn slavetrack vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matched to Nslavetrackp
Nslaveholdp qn qp slavehold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; same as the master hold pair
Nslaveholdn qp qn slavehold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Nslaveholdp
Nslaveclocktrack slavetrack ckp vss vss nmos_rvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; same as the master track clock device
Nslaveclockhold slavehold ckn vss vss nmos_rvt l=21n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=0.41u pdej=0.41u ; same as the master hold clock device, each clock line sees 13 fins with the reset latches
Nslavereset qp rst vss vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; holds qp low in reset, no contention there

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
.ends div2_slow
