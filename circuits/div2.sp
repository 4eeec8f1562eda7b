.subckt div2 vdd vss ckp ckn rst qp qn

* MASTER LATCH, TRANSPARENT WHILE CK LOW
Rmp vdd mp {1600*rscale} ; 1.6k keeps the hold loop gain above 1 at the hot slow corner
Rmn vdd mn {1600*rscale} ; matched to Rmp
Nmastertrackp mn qn mastertrack vss nmos_lvt l=21n nfin=16 ; half the hold pair, it only has to steer its own clock device
Nmastertrackn mp qp mastertrack vss nmos_lvt l=21n nfin=16 ; matched to Nmastertrackp
Nmasterholdp mn mp masterhold vss nmos_lvt l=21n nfin=32 ; low density gives the hold loop a gain above 1 at hot ss
Nmasterholdn mp mn masterhold vss nmos_lvt l=21n nfin=32 ; matched to Nmasterholdp
Nmasterclocktrack mastertrack ckn vss vss nmos_rvt l=21n nfin=12 ; RVT for the on/off ratio at a 0.4 V clock low, smaller than the hold side
Nmasterclockhold masterhold ckp vss vss nmos_rvt l=21n nfin=20 ; 20 against 12 keeps the held state against track leakage at 0.2 V clock swing
Nmasterreset mp rst vss vss nmos_lvt l=21n nfin=16 ; outsinks the 0.3 mA latch current so m reads 0 against the tracking pair

* SLAVE LATCH, TRANSPARENT WHILE CK HIGH
Rqp vdd qp {1600*rscale} ; 1.6k keeps the hold loop gain above 1 at the hot slow corner
Rqn vdd qn {1600*rscale} ; matched to Rqp
Nslavetrackp qn mp slavetrack vss nmos_lvt l=21n nfin=16 ; same as the master pair
Nslavetrackn qp mn slavetrack vss nmos_lvt l=21n nfin=16 ; matched to Nslavetrackp
Nslaveholdp qn qp slavehold vss nmos_lvt l=21n nfin=32 ; same as the master hold pair
Nslaveholdn qp qn slavehold vss nmos_lvt l=21n nfin=32 ; matched to Nslaveholdp
Nslaveclocktrack slavetrack ckp vss vss nmos_rvt l=21n nfin=12 ; same as the master track clock device
Nslaveclockhold slavehold ckn vss vss nmos_rvt l=21n nfin=20 ; same as the master hold clock device, each clock line sees 32 fins
Nslavereset qp rst vss vss nmos_lvt l=21n nfin=12 ; holds qp low in reset, no contention there

* WIRE LOADS
Cw_mp mp vss {0.15f*wirescale}
Cw_mn mn vss {0.15f*wirescale}
Cw_qp qp vss {0.15f*wirescale}
Cw_qn qn vss {0.15f*wirescale}
Cw_mastertrack mastertrack vss {0.15f*wirescale}
Cw_masterhold masterhold vss {0.15f*wirescale}
Cw_slavetrack slavetrack vss {0.15f*wirescale}
Cw_slavehold slavehold vss {0.15f*wirescale}
.ends div2
