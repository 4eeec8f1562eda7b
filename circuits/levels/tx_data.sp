.subckt tx_data vdd vss vbref iref ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 idle post3 post2 post1 post0 calmask11 calmask10 calmask9 calmask8 calmask7 calmask6 calmask5 calmask4 calmask3 calmask2 calmask1 calmask0 off5 off4 off3 off2 off1 off0 tap5 tap4 tap3 tap2 tap1 tap0 trim5 trim4 trim3 trim2 trim1 trim0 cmpclk swap1 swap0 cmpout txp txn

* LAUNCH FLIP-FLOPS
Xlaunch0 vss vdd wclk d0 dqn0 DFFHQNx1_ASAP7_75t_R
Xlaunch1 vss vdd wclk d1 dqn1 DFFHQNx1_ASAP7_75t_R
Xlaunch2 vss vdd wclk d2 dqn2 DFFHQNx1_ASAP7_75t_R
Xlaunch3 vss vdd wclk d3 dqn3 DFFHQNx1_ASAP7_75t_R
Xlaunch4 vss vdd wclk d4 dqn4 DFFHQNx1_ASAP7_75t_R
Xlaunch5 vss vdd wclk d5 dqn5 DFFHQNx1_ASAP7_75t_R
Xlaunch6 vss vdd wclk d6 dqn6 DFFHQNx1_ASAP7_75t_R
Xlaunch7 vss vdd wclk d7 dqn7 DFFHQNx1_ASAP7_75t_R
Xlaunch8 vss vdd wclk d8 dqn8 DFFHQNx1_ASAP7_75t_R
Xlaunch9 vss vdd wclk d9 dqn9 DFFHQNx1_ASAP7_75t_R
Xlaunch10 vss vdd wclk d10 dqn10 DFFHQNx1_ASAP7_75t_R
Xlaunch11 vss vdd wclk d11 dqn11 DFFHQNx1_ASAP7_75t_R
Xlaunch12 vss vdd wclk d12 dqn12 DFFHQNx1_ASAP7_75t_R
Xlaunch13 vss vdd wclk d13 dqn13 DFFHQNx1_ASAP7_75t_R
Xlaunch14 vss vdd wclk d14 dqn14 DFFHQNx1_ASAP7_75t_R
Xlaunch15 vss vdd wclk d15 dqn15 DFFHQNx1_ASAP7_75t_R

* SERIALISER
Xtree vdd vss dqn0 dqn1 dqn2 dqn3 dqn4 dqn5 dqn6 dqn7 dqn8 dqn9 dqn10 dqn11 dqn12 dqn13 dqn14 dqn15 ck168p ck168n ck84p ck84n ck42p ck42n s4evenp s4evenn s4oddp s4oddn ser_tree
Xfinal vdd vss s4evenp s4evenn s4oddp s4oddn ckfp ckfn mainp mainn postp postn final_stage

* DRIVER
Xdriver vdd vss vbcs vbslice idle mainp mainn postp postn post3 post2 post1 post0 calmask11 calmask10 calmask9 calmask8 calmask7 calmask6 calmask5 calmask4 calmask3 calmask2 calmask1 calmask0 off5 off4 off3 off2 off1 off0 tap5 tap4 tap3 tap2 tap1 tap0 txp txn driver

* SENSE COMPARATOR
Xcmp vdd vss txp txn cmpclk swap1 swap0 trim5 trim4 trim3 trim2 trim1 trim0 cmpout sense_cmp

* PRE-DRIVER BIAS
* Last in the lane, so that every earlier device keeps its mismatch draw from before the split.
Xreplica vdd vss vbref vbcs bias_replica

* SLICE REFERENCE
* The lane's slice tails and trim DACs take their own copy of the reference from iref, so another
* lane's enables never move them. The replica keeps the shared vbref, which no lane switches.
* Placed last for the same reason as the replica.
Xslicereference vdd vss iref vbslice slice_reference
.ends tx_data
