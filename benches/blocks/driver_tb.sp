driver block bench
.include corner.spice
.include circuits/predriver.sp
.include circuits/predriver_post.sp
.include circuits/predriver_last.sp
.include circuits/slice.sp
.include circuits/slice_main.sp
.include circuits/offset_dac.sp
.include circuits/tap_dac.sp
.include circuits/cmos_inv.sp
.include circuits/bias.sp
.include circuits/bias_replica.sp
.include circuits/slice_reference.sp
.include circuits/levels/driver.sp

* STATE
.param idl=0 posts=0 offc=0 tapc=0 maskc=0 mainbit=1 postbit=0
.param vh={vdd} vl={vdd-0.3*vdd/0.7}

* BIAS
Iref vdd iref 100u
Xbias vdd 0 iref vbcsclock vbref bias
Xreplica vdd 0 vbref vbcs bias_replica
Xslicereference vdd 0 iref vbslice slice_reference

* BIAS NODESET
* Every operating point after the first starts from the bias cell's solution of the first, because
* from the default start the ratio 3 state at offset code -31 found none at FF, -40 C and 0.735 V with
* resistors 15 % high (node iref). The values below are the tt solution, used by the first op only.
.param bias_iref=0.400 bias_vbref=0.468 bias_vbcs=0.430 bias_irefsource=0.200 bias_fold=0.407
+ bias_foldsource=0.200 bias_pfoldsource=0.620 bias_pcopysource=0.620 bias_folddrain=0.477 bias_copydrain=0.477
+ bias_refsource=0.372 bias_refgate=0.468 bias_copymirror=0.449 bias_copyamptail=0.254 bias_copyampsource=0.170
+ bias_target=0.400 bias_replicanode=0.396 bias_common=0.246 bias_mirror=0.278 bias_stage1=0.318
+ bias_amptail=0.124 replica_vbcs=0.430 replica_target=0.400 replica_replica=0.396 replica_common=0.246
+ replica_mirror=0.278 replica_stage1=0.318 replica_amptail=0.124
.nodeset v(iref)={bias_iref} v(vbref)={bias_vbref} v(vbcsclock)={bias_vbcs}
+ v(xbias.irefsource)={bias_irefsource} v(xbias.fold)={bias_fold} v(xbias.foldsource)={bias_foldsource}
+ v(xbias.pfoldsource)={bias_pfoldsource} v(xbias.pcopysource)={bias_pcopysource} v(xbias.folddrain)={bias_folddrain}
+ v(xbias.copydrain)={bias_copydrain} v(xbias.refsource)={bias_refsource} v(xbias.refgate)={bias_refgate}
+ v(xbias.copymirror)={bias_copymirror} v(xbias.copyamptail)={bias_copyamptail} v(xbias.copyampsource)={bias_copyampsource}
+ v(xbias.target)={bias_target} v(xbias.replica)={bias_replicanode} v(xbias.common)={bias_common}
+ v(xbias.mirror)={bias_mirror} v(xbias.stage1)={bias_stage1} v(xbias.amptail)={bias_amptail}
+ v(vbcs)={replica_vbcs} v(xreplica.target)={replica_target} v(xreplica.replica)={replica_replica}
+ v(xreplica.common)={replica_common} v(xreplica.mirror)={replica_mirror} v(xreplica.stage1)={replica_stage1}
+ v(xreplica.amptail)={replica_amptail}
* The lane's slice reference copies the bias cell's upper half, so it starts at that half's values
.nodeset v(vbslice)={bias_vbref} v(xslicereference.fold)={bias_fold} v(xslicereference.foldsource)={bias_foldsource}
+ v(xslicereference.pfoldsource)={bias_pfoldsource} v(xslicereference.pcopysource)={bias_pcopysource}
+ v(xslicereference.folddrain)={bias_folddrain} v(xslicereference.copydrain)={bias_copydrain}
+ v(xslicereference.refsource)={bias_refsource} v(xslicereference.refgate)={bias_refgate}
+ v(xslicereference.copymirror)={bias_copymirror} v(xslicereference.copyamptail)={bias_copyamptail}
+ v(xslicereference.copyampsource)={bias_copyampsource}

* CONVERGENCE
* Every node carries 1 Tohm to ground, and each operating point starts with gmin stepping. Without
* them the operating points at ff, and at ff with passives 15 % high, found no solution (node iref),
* from comparator nodes that float between strobes.
.options rshunt=1e12 noopiter

* SUPPLY
* The transients start from the operating point instead of a supply ramp, because the bias loop takes
* nanoseconds to start from zero and the driver holds no latch.
Vdd vdd 0 {vdd}

* DATA
* The post stream is the main stream one UI (40 ps) later.
Vmainp mainpsrc 0 dc {mainbit ? vh : vl} pwl(
+0p {vl} 975p {vl} 985p {vh} 1455p {vh} 1465p {vl} 1935p {vl} 1945p {vh} 1975p {vh} 1985p {vl} 2015p {vl} 2025p {vh} 2055p {vh} 2065p {vl} 2095p {vl} 2105p {vh} 2175p {vh} 2185p {vl} 2255p {vl} 2265p {vh} 2375p {vh} 2385p {vl})
Vmainn mainnsrc 0 dc {mainbit ? vl : vh} pwl(
+0p {vh} 975p {vh} 985p {vl} 1455p {vl} 1465p {vh} 1935p {vh} 1945p {vl} 1975p {vl} 1985p {vh} 2015p {vh} 2025p {vl} 2055p {vl} 2065p {vh} 2095p {vh} 2105p {vl} 2175p {vl} 2185p {vh} 2255p {vh} 2265p {vl} 2375p {vl} 2385p {vh})
Vpostp postpsrc 0 dc {postbit ? vh : vl} pwl(
+0p {vl} 1015p {vl} 1025p {vh} 1495p {vh} 1505p {vl} 1975p {vl} 1985p {vh} 2015p {vh} 2025p {vl} 2055p {vl} 2065p {vh} 2095p {vh} 2105p {vl} 2135p {vl} 2145p {vh} 2215p {vh} 2225p {vl} 2295p {vl} 2305p {vh} 2415p {vh} 2425p {vl})
Vpostn postnsrc 0 dc {postbit ? vl : vh} pwl(
+0p {vh} 1015p {vh} 1025p {vl} 1495p {vl} 1505p {vh} 1975p {vh} 1985p {vl} 2015p {vl} 2025p {vh} 2055p {vh} 2065p {vl} 2095p {vl} 2105p {vh} 2135p {vh} 2145p {vl} 2215p {vl} 2225p {vh} 2295p {vh} 2305p {vl} 2415p {vl} 2425p {vh})
Rmainp mainpsrc mainp 50
Rmainn mainnsrc mainn 50
Rpostp postpsrc postp 50
Rpostn postnsrc postn 50

* CONTROLS
Vidle idle 0 {idl*vdd}
Vpost3 post3 0 {vdd*(floor(posts/8)-2*floor(posts/16))}
Vpost2 post2 0 {vdd*(floor(posts/4)-2*floor(posts/8))}
Vpost1 post1 0 {vdd*(floor(posts/2)-2*floor(posts/4))}
Vpost0 post0 0 {vdd*(floor(posts/1)-2*floor(posts/2))}
Voff5 off5 0 {offc < 0 ? vdd : 0}
Voff4 off4 0 {vdd*(floor(abs(offc)/16)-2*floor(abs(offc)/32))}
Voff3 off3 0 {vdd*(floor(abs(offc)/8)-2*floor(abs(offc)/16))}
Voff2 off2 0 {vdd*(floor(abs(offc)/4)-2*floor(abs(offc)/8))}
Voff1 off1 0 {vdd*(floor(abs(offc)/2)-2*floor(abs(offc)/4))}
Voff0 off0 0 {vdd*(floor(abs(offc)/1)-2*floor(abs(offc)/2))}
Vtap5 tap5 0 {tapc < 0 ? vdd : 0}
Vtap4 tap4 0 {vdd*(floor(abs(tapc)/16)-2*floor(abs(tapc)/32))}
Vtap3 tap3 0 {vdd*(floor(abs(tapc)/8)-2*floor(abs(tapc)/16))}
Vtap2 tap2 0 {vdd*(floor(abs(tapc)/4)-2*floor(abs(tapc)/8))}
Vtap1 tap1 0 {vdd*(floor(abs(tapc)/2)-2*floor(abs(tapc)/4))}
Vtap0 tap0 0 {vdd*(floor(abs(tapc)/1)-2*floor(abs(tapc)/2))}
Vcalmask11 calmask11 0 {vdd*(floor(maskc/2048)-2*floor(maskc/4096))}
Vcalmask10 calmask10 0 {vdd*(floor(maskc/1024)-2*floor(maskc/2048))}
Vcalmask9 calmask9 0 {vdd*(floor(maskc/512)-2*floor(maskc/1024))}
Vcalmask8 calmask8 0 {vdd*(floor(maskc/256)-2*floor(maskc/512))}
Vcalmask7 calmask7 0 {vdd*(floor(maskc/128)-2*floor(maskc/256))}
Vcalmask6 calmask6 0 {vdd*(floor(maskc/64)-2*floor(maskc/128))}
Vcalmask5 calmask5 0 {vdd*(floor(maskc/32)-2*floor(maskc/64))}
Vcalmask4 calmask4 0 {vdd*(floor(maskc/16)-2*floor(maskc/32))}
Vcalmask3 calmask3 0 {vdd*(floor(maskc/8)-2*floor(maskc/16))}
Vcalmask2 calmask2 0 {vdd*(floor(maskc/4)-2*floor(maskc/8))}
Vcalmask1 calmask1 0 {vdd*(floor(maskc/2)-2*floor(maskc/4))}
Vcalmask0 calmask0 0 {vdd*(floor(maskc/1)-2*floor(maskc/2))}

* DRIVER
Xdrv vdd 0 vbcs vbslice idle mainp mainn postp postn post3 post2 post1 post0 calmask11 calmask10 calmask9 calmask8 calmask7 calmask6 calmask5 calmask4 calmask3 calmask2 calmask1 calmask0 off5 off4 off3 off2 off1 off0 tap5 tap4 tap3 tap2 tap1 tap0 txp txn driver

* PADS AND FAR END
Cpadp txp 0 150f
Cpadn txn 0 150f
Rfarp txp vdd 50
Rfarn txn vdd 50

.control
* Each analysis makes a new plot, so results are carried in variables.

* PARKED OFFSET AND OFFSET DAC AT EACH RATIO
* Code -31 is reached by sweeping the sign bit up from code +31, so each point starts from the last.
* A fresh op at ratio 3 and code -31 found no solution at FF, -40 C, 0.735 V with passives 15 % high,
* from the parked nodesets or from those of code +31.
alterparam idl=1
alterparam posts=0
alterparam offc=0
reset
op
let tmp = v(txp)-v(txn)
set parked1 = $&tmp
* bias nodeset from the parked operating point
alterparam bias_iref=$&v(iref)
alterparam bias_vbref=$&v(vbref)
alterparam bias_vbcs=$&v(vbcsclock)
alterparam bias_irefsource=$&v(xbias.irefsource)
alterparam bias_fold=$&v(xbias.fold)
alterparam bias_foldsource=$&v(xbias.foldsource)
alterparam bias_pfoldsource=$&v(xbias.pfoldsource)
alterparam bias_pcopysource=$&v(xbias.pcopysource)
alterparam bias_folddrain=$&v(xbias.folddrain)
alterparam bias_copydrain=$&v(xbias.copydrain)
alterparam bias_refsource=$&v(xbias.refsource)
alterparam bias_refgate=$&v(xbias.refgate)
alterparam bias_copymirror=$&v(xbias.copymirror)
alterparam bias_copyamptail=$&v(xbias.copyamptail)
alterparam bias_copyampsource=$&v(xbias.copyampsource)
alterparam bias_target=$&v(xbias.target)
alterparam bias_replicanode=$&v(xbias.replica)
alterparam bias_common=$&v(xbias.common)
alterparam bias_mirror=$&v(xbias.mirror)
alterparam bias_stage1=$&v(xbias.stage1)
alterparam bias_amptail=$&v(xbias.amptail)
alterparam replica_vbcs=$&v(vbcs)
alterparam replica_target=$&v(xreplica.target)
alterparam replica_replica=$&v(xreplica.replica)
alterparam replica_common=$&v(xreplica.common)
alterparam replica_mirror=$&v(xreplica.mirror)
alterparam replica_stage1=$&v(xreplica.stage1)
alterparam replica_amptail=$&v(xreplica.amptail)
alterparam offc=31
reset
op
let tmp = v(txp)-v(txn)
set offpos1 = $&tmp
let tmp = v(vdd)
set supply = $&tmp
let tmp = v(vdd)/7
set signstep = $&tmp
alterparam offc=31
reset
dc voff5 0 $supply $signstep
let tmp = length(v(txp))-1
set last = $&tmp
let tmp = v(off5)[$last]-$supply
if abs(tmp) > 1e-9
  echo Error: sign bit sweep stopped short of vdd
end
let tmp = v(txp)[$last]-v(txn)[$last]
set offneg1 = $&tmp
alterparam posts=3
alterparam offc=0
reset
op
let tmp = v(txp)-v(txn)
set parked15 = $&tmp
alterparam offc=31
reset
op
let tmp = v(txp)-v(txn)
set offpos15 = $&tmp
alterparam offc=31
reset
dc voff5 0 $supply $signstep
let tmp = length(v(txp))-1
set last = $&tmp
let tmp = v(off5)[$last]-$supply
if abs(tmp) > 1e-9
  echo Error: sign bit sweep stopped short of vdd
end
let tmp = v(txp)[$last]-v(txn)[$last]
set offneg15 = $&tmp
alterparam posts=7
alterparam offc=0
reset
op
let tmp = v(txp)-v(txn)
set parked2 = $&tmp
alterparam offc=31
reset
op
let tmp = v(txp)-v(txn)
set offpos2 = $&tmp
alterparam offc=31
reset
dc voff5 0 $supply $signstep
let tmp = length(v(txp))-1
set last = $&tmp
let tmp = v(off5)[$last]-$supply
if abs(tmp) > 1e-9
  echo Error: sign bit sweep stopped short of vdd
end
let tmp = v(txp)[$last]-v(txn)[$last]
set offneg2 = $&tmp
alterparam posts=15
alterparam offc=0
reset
op
let tmp = v(txp)-v(txn)
set parked3 = $&tmp
alterparam offc=31
reset
op
let tmp = v(txp)-v(txn)
set offpos3 = $&tmp
alterparam offc=31
reset
dc voff5 0 $supply $signstep
let tmp = length(v(txp))-1
set last = $&tmp
let tmp = v(off5)[$last]-$supply
if abs(tmp) > 1e-9
  echo Error: sign bit sweep stopped short of vdd
end
let tmp = v(txp)[$last]-v(txn)[$last]
set offneg3 = $&tmp
alterparam offc=0
alterparam idl=0

* SLICE CURRENT AT RATIOS 1 AND 3
* Ratio 3 is taken with constant data, where eight main pairs and four post pairs pull opposite pads.
alterparam posts=0
alterparam mainbit=1
alterparam postbit=0
reset
op
let tmp = @n.xdrv.xslice1.nmaintail[ids]+@n.xdrv.xslice2.nmaintail[ids]+@n.xdrv.xslice3.nmaintail[ids]+@n.xdrv.xslice4.nmaintail[ids]+@n.xdrv.xslice5.nmaintail[ids]+@n.xdrv.xslice6.nmaintail[ids]+@n.xdrv.xslice7.nmaintail[ids]+@n.xdrv.xslice8.nmaintail[ids]+@n.xdrv.xslice9.nmaintail[ids]+@n.xdrv.xslice10.nmaintail[ids]+@n.xdrv.xslice11.nmaintail[ids]+@n.xdrv.xslice12.nmaintail[ids]+@n.xdrv.xslice9.nposttail[ids]+@n.xdrv.xslice10.nposttail[ids]+@n.xdrv.xslice11.nposttail[ids]+@n.xdrv.xslice12.nposttail[ids]
set islice1 = $&tmp
let tmp = v(xdrv.xslice1.mainsource)
set tailvds1 = $&tmp
let tmp = @n.xdrv.xslice1.nmaintail[gm]/@n.xdrv.xslice1.nmaintail[gds]
set tailgain1 = $&tmp
let tmp = v(vbref)
set vbref = $&tmp
alterparam posts=15
alterparam postbit=1
reset
op
let tmp = @n.xdrv.xslice1.nmaintail[ids]+@n.xdrv.xslice2.nmaintail[ids]+@n.xdrv.xslice3.nmaintail[ids]+@n.xdrv.xslice4.nmaintail[ids]+@n.xdrv.xslice5.nmaintail[ids]+@n.xdrv.xslice6.nmaintail[ids]+@n.xdrv.xslice7.nmaintail[ids]+@n.xdrv.xslice8.nmaintail[ids]+@n.xdrv.xslice9.nmaintail[ids]+@n.xdrv.xslice10.nmaintail[ids]+@n.xdrv.xslice11.nmaintail[ids]+@n.xdrv.xslice12.nmaintail[ids]+@n.xdrv.xslice9.nposttail[ids]+@n.xdrv.xslice10.nposttail[ids]+@n.xdrv.xslice11.nposttail[ids]+@n.xdrv.xslice12.nposttail[ids]
set islice3 = $&tmp

* DC LEVELS AT RATIO 2
alterparam posts=7
alterparam mainbit=1
alterparam postbit=0
reset
op
let tmp = v(txp)-v(txn)
set vab = $&tmp
let tmp = @n.xdrv.xmainfirst.ntail[ids]+@n.xdrv.xmainlast.ntail[ids]+@n.xdrv.xpostfirst.ntail[ids]+@n.xdrv.xpostlast.ntail[ids]
set ipre = $&tmp
let tmp = @n.xdrv.xslice1.nmaintail[ids]+@n.xdrv.xslice2.nmaintail[ids]+@n.xdrv.xslice3.nmaintail[ids]+@n.xdrv.xslice4.nmaintail[ids]+@n.xdrv.xslice5.nmaintail[ids]+@n.xdrv.xslice6.nmaintail[ids]+@n.xdrv.xslice7.nmaintail[ids]+@n.xdrv.xslice8.nmaintail[ids]+@n.xdrv.xslice9.nmaintail[ids]+@n.xdrv.xslice10.nmaintail[ids]+@n.xdrv.xslice11.nmaintail[ids]+@n.xdrv.xslice12.nmaintail[ids]+@n.xdrv.xslice9.nposttail[ids]+@n.xdrv.xslice10.nposttail[ids]+@n.xdrv.xslice11.nposttail[ids]+@n.xdrv.xslice12.nposttail[ids]
set islice = $&tmp
let tmp = @n.xdrv.xoffset.nmaintail0[ids]+@n.xdrv.xoffset.nmaintail1[ids]+@n.xdrv.xoffset.nmaintail2[ids]+@n.xdrv.xoffset.nmaintail3[ids]+@n.xdrv.xoffset.nmaintail4[ids]+@n.xdrv.xoffset.nposttail0[ids]+@n.xdrv.xoffset.nposttail1[ids]+@n.xdrv.xoffset.nposttail2[ids]+@n.xdrv.xoffset.nposttail3[ids]+@n.xdrv.xoffset.nposttail4[ids]+@n.xdrv.xoffset.nref[ids]+@n.xdrv.xoffset.nudiode[ids]+@n.xdrv.xtap.ntail0[ids]+@n.xdrv.xtap.ntail1[ids]+@n.xdrv.xtap.ntail2[ids]+@n.xdrv.xtap.ntail3[ids]+@n.xdrv.xtap.ntail4[ids]+@n.xdrv.xtap.nref[ids]+@n.xdrv.xtap.nudiode[ids]
set idac = $&tmp
let tmp = -i(vdd)
set itotal = $&tmp
alterparam mainbit=0
alterparam postbit=1
reset
op
let tmp = v(txp)-v(txn)
set vba = $&tmp
alterparam mainbit=1
reset
op
let tmp = v(txp)-v(txn)
set vpp = $&tmp
alterparam mainbit=0
alterparam postbit=0
reset
op
let tmp = v(txp)-v(txn)
set vnn = $&tmp

* TAP DAC REACH AT CONSTANT DATA
alterparam mainbit=1
alterparam postbit=1
alterparam tapc=31
reset
op
let tmp = v(txp)-v(txn)
set tappos = $&tmp
alterparam tapc=-31
reset
op
let tmp = v(txp)-v(txn)
set tapneg = $&tmp
alterparam tapc=31
alterparam offc=31
reset
op
let tmp = @n.xdrv.xoffset.nmaintail0[ids]+@n.xdrv.xoffset.nmaintail1[ids]+@n.xdrv.xoffset.nmaintail2[ids]+@n.xdrv.xoffset.nmaintail3[ids]+@n.xdrv.xoffset.nmaintail4[ids]+@n.xdrv.xoffset.nposttail0[ids]+@n.xdrv.xoffset.nposttail1[ids]+@n.xdrv.xoffset.nposttail2[ids]+@n.xdrv.xoffset.nposttail3[ids]+@n.xdrv.xoffset.nposttail4[ids]+@n.xdrv.xoffset.nref[ids]+@n.xdrv.xoffset.nudiode[ids]+@n.xdrv.xtap.ntail0[ids]+@n.xdrv.xtap.ntail1[ids]+@n.xdrv.xtap.ntail2[ids]+@n.xdrv.xtap.ntail3[ids]+@n.xdrv.xtap.ntail4[ids]+@n.xdrv.xtap.nref[ids]+@n.xdrv.xtap.nudiode[ids]
set idacfull = $&tmp
alterparam tapc=0
alterparam offc=0

* CALMASK AT RATIO 2
* Slices 1 to 3 keep their main pairs against post slices 9 to 11, so the pads should balance.
alterparam maskc=2296
reset
op
let tmp = v(txp)-v(txn)
set calnull = $&tmp
alterparam maskc=0

* RATIO 1 TRANSIENT
alterparam posts=0
reset
tran 0.5p 2.5n
let vd = v(txp)-v(txn)
meas tran tcross when vd=0 rise=1 from=0.9n
let ta = tcross-20p
let tb = tcross+460p
meas tran r1zero find vd at=$&ta
meas tran r1one find vd at=$&tb
let lev10 = r1zero+0.1*(r1one-r1zero)
let lev90 = r1zero+0.9*(r1one-r1zero)
meas tran t10 when vd=$&lev10 rise=1 from=0.9n
meas tran t90 when vd=$&lev90 rise=1 from=0.9n
meas tran m1p find v(xdrv.main1p) at=$&tb
meas tran m1n find v(xdrv.main1n) at=$&tb
meas tran m2p find v(xdrv.main2p) at=$&tb
meas tran m2n find v(xdrv.main2n) at=$&tb
meas tran q1p find v(xdrv.post1p) at=$&tb
meas tran q1n find v(xdrv.post1n) at=$&tb
meas tran q2p find v(xdrv.post2p) at=$&tb
meas tran q2n find v(xdrv.post2n) at=$&tb
meas tran padlow find v(txn) at=$&tb
let tmp = r1one-r1zero
set swing1 = $&tmp
let tmp = t90-t10
set rise1 = $&tmp
let tmp = m1p-m1n
set pre1 = $&tmp
let tmp = m2p-m2n
set pre2 = $&tmp
let tmp = q1p-q1n
set post1 = $&tmp
let tmp = q2p-q2n
set post2 = $&tmp
set padlow = $&padlow
let vm = v(xdrv.main2p)-v(xdrv.main2n)
let ta = tcross-60p
meas tran g0 find vm at=$&ta
meas tran g1 find vm at=$&tb
let lev10 = g0+0.1*(g1-g0)
let lev90 = g0+0.9*(g1-g0)
meas tran g10 when vm=$&lev10 rise=1 from=0.9n
meas tran g90 when vm=$&lev90 rise=1 from=0.9n
let tmp = g90-g10
set gaterise = $&tmp

* RATIO 2 TRANSIENT
alterparam posts=7
reset
tran 0.5p 2.5n
let vd = v(txp)-v(txn)
meas tran tcross when vd=0 rise=1 from=0.9n
let ta = tcross-20p
let tb = tcross+20p
let tc = tcross+460p
let td = tcross+500p
meas tran zsteady find vd at=$&ta
meas tran otrans find vd at=$&tb
meas tran osteady find vd at=$&tc
meas tran ztrans find vd at=$&td

* REPORT
let parked_offset_ratio1_mv = $parked1*1000
let offset_reach_pos_ratio1_mv = ($offpos1 - $parked1)*1000
let offset_reach_neg_ratio1_mv = ($offneg1 - $parked1)*1000
let parked_offset_ratio1_5_mv = $parked15*1000
let offset_reach_pos_ratio1_5_mv = ($offpos15 - $parked15)*1000
let offset_reach_neg_ratio1_5_mv = ($offneg15 - $parked15)*1000
let parked_offset_ratio2_mv = $parked2*1000
let offset_reach_pos_ratio2_mv = ($offpos2 - $parked2)*1000
let offset_reach_neg_ratio2_mv = ($offneg2 - $parked2)*1000
let parked_offset_ratio3_mv = $parked3*1000
let offset_reach_pos_ratio3_mv = ($offpos3 - $parked3)*1000
let offset_reach_neg_ratio3_mv = ($offneg3 - $parked3)*1000
let offset_step_ratio1_mv = ($offpos1 - $offneg1)*1000/62
let tap_reach_pos_mv = ($tappos - $vpp)*1000
let tap_reach_neg_mv = ($tapneg - $vpp)*1000
let tap_step_mv = ($tapneg - $tappos)*1000/62
let swing_ratio1_mvppd = $swing1*1000
let rise_10_90_ps = $rise1*1e12
let gate_rise_10_90_ps = $gaterise*1e12
let predriver1_mvppd = 2000*$pre1
let predriver2_mvppd = 2000*$pre2
let post_predriver1_mvppd = 2000*$post1
let post_predriver2_mvppd = 2000*$post2
let pad_low_mv = $padlow*1000
let trans_high_mv = otrans*1000
let trans_low_mv = ztrans*1000
let steady_high_mv = osteady*1000
let steady_low_mv = zsteady*1000
let ratio2_tran = (otrans-ztrans)/(osteady-zsteady)
let dc_ab_mv = $vab*1000
let calmask_null_mv = $calnull*1000
let dc_amb_mv = $vpp*1000
let ratio2_dc = ($vab - $vba)/($vpp - $vnn)
let i_predrivers_ma = $ipre*1000
let i_slices_ratio1_ma = $islice1*1000
let i_slices_ratio2_ma = $islice*1000
let i_slices_ratio3_ma = $islice3*1000
let tail_vds_ratio1_mv = $tailvds1*1000
let tail_gm_gds_ratio1 = $tailgain1
let vbref_mv = $vbref*1000
let i_dacs_zero_ma = $idac*1000
let i_dacs_full_ma = $idacfull*1000
let i_total_ma = $itotal*1000
print parked_offset_ratio1_mv offset_reach_pos_ratio1_mv offset_reach_neg_ratio1_mv
print parked_offset_ratio1_5_mv offset_reach_pos_ratio1_5_mv offset_reach_neg_ratio1_5_mv
print parked_offset_ratio2_mv offset_reach_pos_ratio2_mv offset_reach_neg_ratio2_mv
print parked_offset_ratio3_mv offset_reach_pos_ratio3_mv offset_reach_neg_ratio3_mv
print offset_step_ratio1_mv tap_reach_pos_mv tap_reach_neg_mv tap_step_mv
print swing_ratio1_mvppd rise_10_90_ps gate_rise_10_90_ps predriver1_mvppd predriver2_mvppd pad_low_mv
print post_predriver1_mvppd post_predriver2_mvppd
print trans_high_mv trans_low_mv steady_high_mv steady_low_mv ratio2_tran dc_ab_mv dc_amb_mv ratio2_dc calmask_null_mv
print i_slices_ratio1_ma i_slices_ratio2_ma i_slices_ratio3_ma tail_vds_ratio1_mv tail_gm_gds_ratio1 vbref_mv
print i_predrivers_ma i_dacs_zero_ma i_dacs_full_ma i_total_ma
.endc
.end
