.subckt tx_pair vdd vss ckp ckn iref rst half wclk d15_0 d14_0 d13_0 d12_0 d11_0 d10_0 d9_0 d8_0 d7_0 d6_0 d5_0 d4_0 d3_0 d2_0 d1_0 d0_0 idle_0 post3_0 post2_0 post1_0 post0_0 calmask11_0 calmask10_0 calmask9_0 calmask8_0 calmask7_0 calmask6_0 calmask5_0 calmask4_0 calmask3_0 calmask2_0 calmask1_0 calmask0_0 off5_0 off4_0 off3_0 off2_0 off1_0 off0_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 trim5_0 trim4_0 trim3_0 trim2_0 trim1_0 trim0_0 cmpclk_0 swap1_0 swap0_0 cmpout_0 txp_0 txn_0 d15_1 d14_1 d13_1 d12_1 d11_1 d10_1 d9_1 d8_1 d7_1 d6_1 d5_1 d4_1 d3_1 d2_1 d1_1 d0_1 idle_1 post3_1 post2_1 post1_1 post0_1 calmask11_1 calmask10_1 calmask9_1 calmask8_1 calmask7_1 calmask6_1 calmask5_1 calmask4_1 calmask3_1 calmask2_1 calmask1_1 calmask0_1 off5_1 off4_1 off3_1 off2_1 off1_1 off0_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 trim5_1 trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 cmpclk_1 swap1_1 swap0_1 cmpout_1 txp_1 txn_1

* SHARED CLOCK PATH
Xclock vdd vss ckp ckn iref rst half ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk vbref vbcs tx_clock_shared

* LANE 0
Xdata0 vdd vss vbref iref ckfp_0 ckfn_0 ck42p_0 ck42n_0 ck84p_0 ck84n_0 ck168p_0 ck168n_0 wclk_0 d15_0 d14_0 d13_0 d12_0 d11_0 d10_0 d9_0 d8_0 d7_0 d6_0 d5_0 d4_0 d3_0 d2_0 d1_0 d0_0 idle_0 post3_0 post2_0 post1_0 post0_0 calmask11_0 calmask10_0 calmask9_0 calmask8_0 calmask7_0 calmask6_0 calmask5_0 calmask4_0 calmask3_0 calmask2_0 calmask1_0 calmask0_0 off5_0 off4_0 off3_0 off2_0 off1_0 off0_0 tap5_0 tap4_0 tap3_0 tap2_0 tap1_0 tap0_0 trim5_0 trim4_0 trim3_0 trim2_0 trim1_0 trim0_0 cmpclk_0 swap1_0 swap0_0 cmpout_0 txp_0 txn_0 tx_data

* SPINES
* The shared clock block sits between the lanes, 20 um from each.
Xspine0 vss ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk vbcs ckfp_spine0 ckfn_spine0 ck42p_spine0 ck42n_spine0 ck84p_0 ck84n_0 ck168p_0 ck168n_0 wclk_0 vbcs_0 spine
Xspine1 vss ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk vbcs ckfp_spine1 ckfn_spine1 ck42p_spine1 ck42n_spine1 ck84p_1 ck84n_1 ck168p_1 ck168n_1 wclk_1 vbcs_1 spine

* LOCAL CLOCK BUFFERS
Xckfbuffer0 vdd vss vbcs_0 ckfp_spine0 ckfn_spine0 ckfp_0 ckfn_0 local_buffer_fast
Xck42buffer0 vdd vss vbcs_0 ck42p_spine0 ck42n_spine0 ck42p_0 ck42n_0 local_buffer
Xckfbuffer1 vdd vss vbcs_1 ckfp_spine1 ckfn_spine1 ckfp_1 ckfn_1 local_buffer_fast
Xck42buffer1 vdd vss vbcs_1 ck42p_spine1 ck42n_spine1 ck42p_1 ck42n_1 local_buffer

* PAD COUPLING
Cpads txn_0 txp_1 {5f*cscale} ; estimated coupling of the adjacent pads of the two lanes

* LANE 1
Xdata1 vdd vss vbref iref ckfp_1 ckfn_1 ck42p_1 ck42n_1 ck84p_1 ck84n_1 ck168p_1 ck168n_1 wclk_1 d15_1 d14_1 d13_1 d12_1 d11_1 d10_1 d9_1 d8_1 d7_1 d6_1 d5_1 d4_1 d3_1 d2_1 d1_1 d0_1 idle_1 post3_1 post2_1 post1_1 post0_1 calmask11_1 calmask10_1 calmask9_1 calmask8_1 calmask7_1 calmask6_1 calmask5_1 calmask4_1 calmask3_1 calmask2_1 calmask1_1 calmask0_1 off5_1 off4_1 off3_1 off2_1 off1_1 off0_1 tap5_1 tap4_1 tap3_1 tap2_1 tap1_1 tap0_1 trim5_1 trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 cmpclk_1 swap1_1 swap0_1 cmpout_1 txp_1 txn_1 tx_data
.ends tx_pair
