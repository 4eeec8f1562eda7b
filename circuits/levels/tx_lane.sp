.subckt tx_lane vdd vss ckp ckn iref rst d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 wclk half idle post3 post2 post1 post0 calmask11 calmask10 calmask9 calmask8 calmask7 calmask6 calmask5 calmask4 calmask3 calmask2 calmask1 calmask0 off5 off4 off3 off2 off1 off0 tap5 tap4 tap3 tap2 tap1 tap0 trim5 trim4 trim3 trim2 trim1 trim0 cmpclk swap1 swap0 cmpout txp txn

Xclock vdd vss ckp ckn iref rst half ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk vbref vbcsclock tx_clock
Xdata vdd vss vbref iref ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 idle post3 post2 post1 post0 calmask11 calmask10 calmask9 calmask8 calmask7 calmask6 calmask5 calmask4 calmask3 calmask2 calmask1 calmask0 off5 off4 off3 off2 off1 off0 tap5 tap4 tap3 tap2 tap1 tap0 trim5 trim4 trim3 trim2 trim1 trim0 cmpclk swap1 swap0 cmpout txp txn tx_data
.ends tx_lane
