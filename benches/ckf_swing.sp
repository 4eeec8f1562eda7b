final stage clock swing sweep, 4:2 stage into the final stage and its pre-drivers
.include corner.spice
.include circuits/bias.sp
.include circuits/bias_replica.sp
.include circuits/cml_latch.sp
.include circuits/cml_mux.sp
.include circuits/cml_latch_slow.sp
.include circuits/cml_mux_slow.sp
.include circuits/cml_latch_fast.sp
.include circuits/cml_mux_fast.sp
.include circuits/predriver.sp
.include circuits/predriver_last.sp
.include circuits/levels/ser2.sp
.include circuits/levels/final_stage.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 pwl(0 0 100p {vdd})
Iref 0 iref 100u
Rirefsource iref 0 10Meg
Xbias vdd 0 iref vbcsclock vbref bias

* CKF
* A sine stands in for the rate mux's output because at 12.5 GHz its CML edges keep little beyond
* the fundamental, and a fast pulse would steer the latches harder than the lane's clock does.
.param swingmv=300 tfirst=207.5p
Vckfp ckfp 0 sin({vdd-swingmv*0.5m} {swingmv*0.5m} 12.5g {tfirst} 0 0)
Vckfn ckfn 0 sin({vdd-swingmv*0.5m} {-swingmv*0.5m} 12.5g {tfirst} 0 0)

* CK42
* ck42 rises tdiv after ckf, as a div2 output does.
.param low={vdd-0.3*vdd/0.7} edge=15p tdiv=17p
Vck42p ck42p_src 0 pulse({low} {vdd} {tfirst+tdiv-edge/2} {edge} {edge} {80p-edge} 160p)
Vck42n ck42n_src 0 pulse({vdd} {low} {tfirst+tdiv-edge/2} {edge} {edge} {80p-edge} 160p)
Rck42p ck42p_src ck42p 50
Rck42n ck42n_src ck42n 50

* 8:4 OUTPUTS
* PRBS7 slices written by lanedriver/ckfsweep.py into the run folder
.include ckf_swing_data.sp

* 4:2 STAGE
Xser4_0 vdd 0 s8_0p s8_0n s8_2p s8_2n ck42n ck42p s4evenp s4evenn ser2
Xser4_1 vdd 0 s8_1p s8_1n s8_3p s8_3n ck42n ck42p s4oddp s4oddn ser2

* FINAL STAGE AND PRE-DRIVERS
Ven ensrc 0 {vdd}
Ren ensrc run 200
Xreplica vdd 0 vbref vbcs bias_replica
Xfinal vdd 0 s4evenp s4evenn s4oddp s4oddn ckfp ckfn mainp mainn postp postn final_stage
Xmainfirst vdd 0 vbcs run mainp mainn main1p main1n predriver
Xmainlast vdd 0 vbcs run main1p main1n main2p main2n predriver_last
Xpostfirst vdd 0 vbcs run postp postn post1p post1n predriver
Xpostlast vdd 0 vbcs run post1p post1n post2p post2n predriver
* Slice gates, 12 pairs on each last stage output
Cmain2p main2p 0 {60f*cscale}
Cmain2n main2n 0 {60f*cscale}
Cpost2p post2p 0 {60f*cscale}
Cpost2n post2n 0 {60f*cscale}

* The bias nets start near their operating point to shorten the replica loop's start.
.ic v(vbcsclock)=0.43 v(vbcs)=0.43 v(vbref)=0.47

.control
set wr_singlescale
set wr_vecnames
foreach swing 300 290 280 270 260 250 240 230 220 210 200 190 180 170 160 150
  alterparam swingmv = $swing
  reset
  tran 0.5p 4.4n uic
  wrdata swing$swing v(mainp)-v(mainn) v(postp)-v(postn) v(ckfp) v(ckfn) v(ck42p)-v(ck42n) v(s8_0p)-v(s8_0n) v(s8_1p)-v(s8_1n) v(s8_2p)-v(s8_2n) v(s8_3p)-v(s8_3n)
  destroy all
end
.endc
.end
