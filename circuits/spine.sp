.subckt spine vss ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk vbcs ckfp_far ckfn_far ck42p_far ck42n_far ck84p_far ck84n_far ck168p_far ck168n_far wclk_far vbcs_far

* WIRE
* 20 um of M6 a wire, from the stock flow's ASAP7 layer table (platforms/asap7/setRC.tcl of the
* OpenROAD flow): 1.18619E-02 kohm/um and 1.76146E-01 fF/um, so 237.2 ohm and 3.523 fF. M6 has the
* lowest resistance a um of the layers M4 to M7 there, and 20 um of M2 would be 925 ohm.
* Four pi sections a wire give the distributed line's Elmore delay exactly, and each section's
* own pole (59 ohm with 0.88 fF, about 3 THz) lies far above the harmonics of the 12.5 GHz clock.
* R and C both scale with wirescale, because a doubled wire load stands for a route twice as long.
* The ladder's capacitance is the wire load of these nets, so they carry no 0.15 fF of their own.

* CKFP
Rs1_ckfp ckfp ckfp_1 {59.31*wirescale} ; a quarter of the wire's 237.2 ohm
Rs2_ckfp ckfp_1 ckfp_2 {59.31*wirescale} ; a quarter of the wire's 237.2 ohm
Rs3_ckfp ckfp_2 ckfp_3 {59.31*wirescale} ; a quarter of the wire's 237.2 ohm
Rs4_ckfp ckfp_3 ckfp_far {59.31*wirescale} ; a quarter of the wire's 237.2 ohm
Cs0_ckfp ckfp vss {0.4404f*wirescale} ; half a section's share at the end of the ladder
Cs1_ckfp ckfp_1 vss {0.8807f*wirescale} ; a quarter of the wire's 3.523 fF
Cs2_ckfp ckfp_2 vss {0.8807f*wirescale} ; a quarter of the wire's 3.523 fF
Cs3_ckfp ckfp_3 vss {0.8807f*wirescale} ; a quarter of the wire's 3.523 fF
Cs4_ckfp ckfp_far vss {0.4404f*wirescale} ; half a section's share at the end of the ladder

* CKFN
Rs1_ckfn ckfn ckfn_1 {59.31*wirescale} ; as ckfp
Rs2_ckfn ckfn_1 ckfn_2 {59.31*wirescale} ; as ckfp
Rs3_ckfn ckfn_2 ckfn_3 {59.31*wirescale} ; as ckfp
Rs4_ckfn ckfn_3 ckfn_far {59.31*wirescale} ; as ckfp
Cs0_ckfn ckfn vss {0.4404f*wirescale} ; as ckfp
Cs1_ckfn ckfn_1 vss {0.8807f*wirescale} ; as ckfp
Cs2_ckfn ckfn_2 vss {0.8807f*wirescale} ; as ckfp
Cs3_ckfn ckfn_3 vss {0.8807f*wirescale} ; as ckfp
Cs4_ckfn ckfn_far vss {0.4404f*wirescale} ; as ckfp

* CK42P
Rs1_ck42p ck42p ck42p_1 {59.31*wirescale} ; as ckfp
Rs2_ck42p ck42p_1 ck42p_2 {59.31*wirescale} ; as ckfp
Rs3_ck42p ck42p_2 ck42p_3 {59.31*wirescale} ; as ckfp
Rs4_ck42p ck42p_3 ck42p_far {59.31*wirescale} ; as ckfp
Cs0_ck42p ck42p vss {0.4404f*wirescale} ; as ckfp
Cs1_ck42p ck42p_1 vss {0.8807f*wirescale} ; as ckfp
Cs2_ck42p ck42p_2 vss {0.8807f*wirescale} ; as ckfp
Cs3_ck42p ck42p_3 vss {0.8807f*wirescale} ; as ckfp
Cs4_ck42p ck42p_far vss {0.4404f*wirescale} ; as ckfp

* CK42N
Rs1_ck42n ck42n ck42n_1 {59.31*wirescale} ; as ckfp
Rs2_ck42n ck42n_1 ck42n_2 {59.31*wirescale} ; as ckfp
Rs3_ck42n ck42n_2 ck42n_3 {59.31*wirescale} ; as ckfp
Rs4_ck42n ck42n_3 ck42n_far {59.31*wirescale} ; as ckfp
Cs0_ck42n ck42n vss {0.4404f*wirescale} ; as ckfp
Cs1_ck42n ck42n_1 vss {0.8807f*wirescale} ; as ckfp
Cs2_ck42n ck42n_2 vss {0.8807f*wirescale} ; as ckfp
Cs3_ck42n ck42n_3 vss {0.8807f*wirescale} ; as ckfp
Cs4_ck42n ck42n_far vss {0.4404f*wirescale} ; as ckfp

* CK84P
Rs1_ck84p ck84p ck84p_1 {59.31*wirescale} ; as ckfp
Rs2_ck84p ck84p_1 ck84p_2 {59.31*wirescale} ; as ckfp
Rs3_ck84p ck84p_2 ck84p_3 {59.31*wirescale} ; as ckfp
Rs4_ck84p ck84p_3 ck84p_far {59.31*wirescale} ; as ckfp
Cs0_ck84p ck84p vss {0.4404f*wirescale} ; as ckfp
Cs1_ck84p ck84p_1 vss {0.8807f*wirescale} ; as ckfp
Cs2_ck84p ck84p_2 vss {0.8807f*wirescale} ; as ckfp
Cs3_ck84p ck84p_3 vss {0.8807f*wirescale} ; as ckfp
Cs4_ck84p ck84p_far vss {0.4404f*wirescale} ; as ckfp

* CK84N
Rs1_ck84n ck84n ck84n_1 {59.31*wirescale} ; as ckfp
Rs2_ck84n ck84n_1 ck84n_2 {59.31*wirescale} ; as ckfp
Rs3_ck84n ck84n_2 ck84n_3 {59.31*wirescale} ; as ckfp
Rs4_ck84n ck84n_3 ck84n_far {59.31*wirescale} ; as ckfp
Cs0_ck84n ck84n vss {0.4404f*wirescale} ; as ckfp
Cs1_ck84n ck84n_1 vss {0.8807f*wirescale} ; as ckfp
Cs2_ck84n ck84n_2 vss {0.8807f*wirescale} ; as ckfp
Cs3_ck84n ck84n_3 vss {0.8807f*wirescale} ; as ckfp
Cs4_ck84n ck84n_far vss {0.4404f*wirescale} ; as ckfp

* CK168P
Rs1_ck168p ck168p ck168p_1 {59.31*wirescale} ; as ckfp
Rs2_ck168p ck168p_1 ck168p_2 {59.31*wirescale} ; as ckfp
Rs3_ck168p ck168p_2 ck168p_3 {59.31*wirescale} ; as ckfp
Rs4_ck168p ck168p_3 ck168p_far {59.31*wirescale} ; as ckfp
Cs0_ck168p ck168p vss {0.4404f*wirescale} ; as ckfp
Cs1_ck168p ck168p_1 vss {0.8807f*wirescale} ; as ckfp
Cs2_ck168p ck168p_2 vss {0.8807f*wirescale} ; as ckfp
Cs3_ck168p ck168p_3 vss {0.8807f*wirescale} ; as ckfp
Cs4_ck168p ck168p_far vss {0.4404f*wirescale} ; as ckfp

* CK168N
Rs1_ck168n ck168n ck168n_1 {59.31*wirescale} ; as ckfp
Rs2_ck168n ck168n_1 ck168n_2 {59.31*wirescale} ; as ckfp
Rs3_ck168n ck168n_2 ck168n_3 {59.31*wirescale} ; as ckfp
Rs4_ck168n ck168n_3 ck168n_far {59.31*wirescale} ; as ckfp
Cs0_ck168n ck168n vss {0.4404f*wirescale} ; as ckfp
Cs1_ck168n ck168n_1 vss {0.8807f*wirescale} ; as ckfp
Cs2_ck168n ck168n_2 vss {0.8807f*wirescale} ; as ckfp
Cs3_ck168n ck168n_3 vss {0.8807f*wirescale} ; as ckfp
Cs4_ck168n ck168n_far vss {0.4404f*wirescale} ; as ckfp

* WCLK
Rs1_wclk wclk wclk_1 {59.31*wirescale} ; as ckfp
Rs2_wclk wclk_1 wclk_2 {59.31*wirescale} ; as ckfp
Rs3_wclk wclk_2 wclk_3 {59.31*wirescale} ; as ckfp
Rs4_wclk wclk_3 wclk_far {59.31*wirescale} ; as ckfp
Cs0_wclk wclk vss {0.4404f*wirescale} ; as ckfp
Cs1_wclk wclk_1 vss {0.8807f*wirescale} ; as ckfp
Cs2_wclk wclk_2 vss {0.8807f*wirescale} ; as ckfp
Cs3_wclk wclk_3 vss {0.8807f*wirescale} ; as ckfp
Cs4_wclk wclk_far vss {0.4404f*wirescale} ; as ckfp

* VBCS
Rs1_vbcs vbcs vbcs_1 {59.31*wirescale} ; as ckfp
Rs2_vbcs vbcs_1 vbcs_2 {59.31*wirescale} ; as ckfp
Rs3_vbcs vbcs_2 vbcs_3 {59.31*wirescale} ; as ckfp
Rs4_vbcs vbcs_3 vbcs_far {59.31*wirescale} ; as ckfp
Cs0_vbcs vbcs vss {0.4404f*wirescale} ; as ckfp
Cs1_vbcs vbcs_1 vss {0.8807f*wirescale} ; as ckfp
Cs2_vbcs vbcs_2 vss {0.8807f*wirescale} ; as ckfp
Cs3_vbcs vbcs_3 vss {0.8807f*wirescale} ; as ckfp
Cs4_vbcs vbcs_far vss {0.4404f*wirescale} ; as ckfp
.ends spine
