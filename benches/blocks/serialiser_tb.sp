serialiser block bench, ser_tree and final_stage at 25 Gb/s
.include corner.spice
.include circuits/cmos_inv.sp
.include circuits/cml_latch.sp
.include circuits/cml_mux.sp
.include circuits/cml_latch_word.sp
.include circuits/cml_mux_word.sp
.include circuits/cml_latch_slow.sp
.include circuits/cml_mux_slow.sp
.include circuits/cml_latch_fast.sp
.include circuits/cml_mux_fast.sp
.include circuits/levels/ser2.sp
.include circuits/levels/ser_tree.sp
.include circuits/levels/final_stage.sp

* SUPPLIES
* Each level has its own source so its current reads apart. The ramp from 0 V lets the latches start.
Vtree vddtree 0 pwl(0 0 100p {vdd})
Vfinal vddfinal 0 pwl(0 0 100p {vdd})

* CLOCKS
* Each divided clock rises tdiv after the clock it comes from, as a div2 output does.
.param low={vdd-0.3*vdd/0.7} edge=15p tdiv=17p tck=200p
Vckfp ckfp_src 0 pulse({low} {vdd} {tck} {edge} {edge} {40.0p-edge} 80p)
Vckfn ckfn_src 0 pulse({vdd} {low} {tck} {edge} {edge} {40.0p-edge} 80p)
Rckfp ckfp_src ckfp 50
Rckfn ckfn_src ckfn 50
Vck42p ck42p_src 0 pulse({low} {vdd} {tck+tdiv} {edge} {edge} {80.0p-edge} 160p)
Vck42n ck42n_src 0 pulse({vdd} {low} {tck+tdiv} {edge} {edge} {80.0p-edge} 160p)
Rck42p ck42p_src ck42p 50
Rck42n ck42n_src ck42n 50
Vck84p ck84p_src 0 pulse({low} {vdd} {tck+2*tdiv} {edge} {edge} {160.0p-edge} 320p)
Vck84n ck84n_src 0 pulse({vdd} {low} {tck+2*tdiv} {edge} {edge} {160.0p-edge} 320p)
Rck84p ck84p_src ck84p 50
Rck84n ck84n_src ck84n 50
Vck168p ck168p_src 0 pulse({low} {vdd} {tck+3*tdiv} {edge} {edge} {320.0p-edge} 640p)
Vck168n ck168n_src 0 pulse({vdd} {low} {tck+3*tdiv} {edge} {edge} {320.0p-edge} 640p)
Rck168p ck168p_src ck168p 50
Rck168n ck168n_src ck168n 50

* LAUNCH FLIP-FLOP OUTPUTS
* Sources stand in for the QN outputs, so each carries its bit inverted. Word w changes tlaunch after
* the ck168 rising edge w, which is wclk taken from ck168n 30 ps late plus 40 ps of clock to QN.
.param tlaunch=390p rdrive=2k
Vd0 d0_src 0 pwl(0 {vdd} {3458.5p+tlaunch} {vdd} {3458.5p+tlaunch+20p} 0 {4738.5p+tlaunch} 0 {4738.5p+tlaunch+20p} {vdd})
Rd0 d0_src d0 {rdrive}
Vd1 d1_src 0 pwl(0 {vdd} {2178.5p+tlaunch} {vdd} {2178.5p+tlaunch+20p} 0 {2818.5p+tlaunch} 0 {2818.5p+tlaunch+20p} {vdd} {3458.5p+tlaunch} {vdd} {3458.5p+tlaunch+20p} 0 {4098.5p+tlaunch} 0 {4098.5p+tlaunch+20p} {vdd})
Rd1 d1_src d1 {rdrive}
Vd2 d2_src 0 pwl(0 {vdd} {898.5p+tlaunch} {vdd} {898.5p+tlaunch+20p} 0 {3458.5p+tlaunch} 0 {3458.5p+tlaunch+20p} {vdd} {4738.5p+tlaunch} {vdd} {4738.5p+tlaunch+20p} 0)
Rd2 d2_src d2 {rdrive}
Vd3 d3_src 0 pwl(0 {vdd} {2178.5p+tlaunch} {vdd} {2178.5p+tlaunch+20p} 0 {2818.5p+tlaunch} 0 {2818.5p+tlaunch+20p} {vdd} {3458.5p+tlaunch} {vdd} {3458.5p+tlaunch+20p} 0 {4738.5p+tlaunch} 0 {4738.5p+tlaunch+20p} {vdd})
Rd3 d3_src d3 {rdrive}
Vd4 d4_src 0 pwl(0 {vdd} {898.5p+tlaunch} {vdd} {898.5p+tlaunch+20p} 0 {2818.5p+tlaunch} 0 {2818.5p+tlaunch+20p} {vdd} {3458.5p+tlaunch} {vdd} {3458.5p+tlaunch+20p} 0 {4098.5p+tlaunch} 0 {4098.5p+tlaunch+20p} {vdd} {4738.5p+tlaunch} {vdd} {4738.5p+tlaunch+20p} 0)
Rd4 d4_src d4 {rdrive}
Vd5 d5_src 0 pwl(0 {vdd} {1538.5p+tlaunch} {vdd} {1538.5p+tlaunch+20p} 0 {4738.5p+tlaunch} 0 {4738.5p+tlaunch+20p} {vdd})
Rd5 d5_src d5 {rdrive}
Vd6 d6_src 0 pwl(0 0 {898.5p+tlaunch} 0 {898.5p+tlaunch+20p} {vdd} {3458.5p+tlaunch} {vdd} {3458.5p+tlaunch+20p} 0)
Rd6 d6_src d6 {rdrive}
Vd7 d7_src 0 pwl(0 {vdd} {2178.5p+tlaunch} {vdd} {2178.5p+tlaunch+20p} 0 {2818.5p+tlaunch} 0 {2818.5p+tlaunch+20p} {vdd} {4098.5p+tlaunch} {vdd} {4098.5p+tlaunch+20p} 0 {4738.5p+tlaunch} 0 {4738.5p+tlaunch+20p} {vdd})
Rd7 d7_src d7 {rdrive}
Vd8 d8_src 0 pwl(0 {vdd} {898.5p+tlaunch} {vdd} {898.5p+tlaunch+20p} 0 {2178.5p+tlaunch} 0 {2178.5p+tlaunch+20p} {vdd} {2818.5p+tlaunch} {vdd} {2818.5p+tlaunch+20p} 0 {4098.5p+tlaunch} 0 {4098.5p+tlaunch+20p} {vdd} {4738.5p+tlaunch} {vdd} {4738.5p+tlaunch+20p} 0)
Rd8 d8_src d8 {rdrive}
Vd9 d9_src 0 pwl(0 {vdd} {898.5p+tlaunch} {vdd} {898.5p+tlaunch+20p} 0 {2178.5p+tlaunch} 0 {2178.5p+tlaunch+20p} {vdd} {2818.5p+tlaunch} {vdd} {2818.5p+tlaunch+20p} 0)
Rd9 d9_src d9 {rdrive}
Vd10 d10_src 0 pwl(0 {vdd} {898.5p+tlaunch} {vdd} {898.5p+tlaunch+20p} 0 {2178.5p+tlaunch} 0 {2178.5p+tlaunch+20p} {vdd} {4098.5p+tlaunch} {vdd} {4098.5p+tlaunch+20p} 0)
Rd10 d10_src d10 {rdrive}
Vd11 d11_src 0 pwl(0 {vdd} {898.5p+tlaunch} {vdd} {898.5p+tlaunch+20p} 0 {1538.5p+tlaunch} 0 {1538.5p+tlaunch+20p} {vdd} {2818.5p+tlaunch} {vdd} {2818.5p+tlaunch+20p} 0 {3458.5p+tlaunch} 0 {3458.5p+tlaunch+20p} {vdd} {4098.5p+tlaunch} {vdd} {4098.5p+tlaunch+20p} 0)
Rd11 d11_src d11 {rdrive}
Vd12 d12_src 0 pwl(0 0 {898.5p+tlaunch} 0 {898.5p+tlaunch+20p} {vdd} {1538.5p+tlaunch} {vdd} {1538.5p+tlaunch+20p} 0 {3458.5p+tlaunch} 0 {3458.5p+tlaunch+20p} {vdd} {4738.5p+tlaunch} {vdd} {4738.5p+tlaunch+20p} 0)
Rd12 d12_src d12 {rdrive}
Vd13 d13_src 0 pwl(0 0 {898.5p+tlaunch} 0 {898.5p+tlaunch+20p} {vdd} {2178.5p+tlaunch} {vdd} {2178.5p+tlaunch+20p} 0 {2818.5p+tlaunch} 0 {2818.5p+tlaunch+20p} {vdd} {3458.5p+tlaunch} {vdd} {3458.5p+tlaunch+20p} 0 {4098.5p+tlaunch} 0 {4098.5p+tlaunch+20p} {vdd} {4738.5p+tlaunch} {vdd} {4738.5p+tlaunch+20p} 0)
Rd13 d13_src d13 {rdrive}
Vd14 d14_src 0 pwl(0 {vdd} {898.5p+tlaunch} {vdd} {898.5p+tlaunch+20p} 0)
Rd14 d14_src d14 {rdrive}
Vd15 d15_src 0 pwl(0 {vdd} {4098.5p+tlaunch} {vdd} {4098.5p+tlaunch+20p} 0 {4738.5p+tlaunch} 0 {4738.5p+tlaunch+20p} {vdd})
Rd15 d15_src d15 {rdrive}

* SERIALISER
Xtree vddtree 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck168p ck168n ck84p ck84n ck42p ck42n s4_0p s4_0n s4_1p s4_1n ser_tree
Xfinal vddfinal 0 s4_0p s4_0n s4_1p s4_1n ckfp ckfn mainp mainn postp postn final_stage

* PRE-DRIVER INPUTS
* One pre-driver input and its wire on each output
Cload_mainp mainp 0 20.3f
Cload_mainn mainn 0 20.3f
Cload_postp postp 0 20.3f
Cload_postn postn 0 20.3f

.tran 0.5p 7178p uic

.control
run

* BIT CHECK
* Word 0 is sampled on ck168 edge 1 and d0 leaves main after a fixed latency, checked at mid bit.
compose expected values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let vmain = v(mainp) - v(mainn)
let vpost = v(postp) - v(postn)
let tfirst = 1198p
let errmain = 0
let errpost = 0
let k = 0
let nbits = 128
while k < nbits
  let tsample = tfirst + k * 40p
  meas tran vm find vmain at=$&tsample
  let tpost = tsample + 40p
  meas tran vp find vpost at=$&tpost
  if (vm > 0) ne (expected[k] > 0.5)
    let errmain = errmain + 1
  end
  if (vp > 0) ne (expected[k] > 0.5)
    let errpost = errpost + 1
  end
  let k = k + 1
end
let tlast = tfirst + nbits * 40p
echo bits_checked = $&nbits
echo main_errors = $&errmain
echo post_errors = $&errpost

* SWING
meas tran mainhigh max vmain from=$&tfirst to=$&tlast
meas tran mainlow min vmain from=$&tfirst to=$&tlast
meas tran posthigh max vpost from=$&tfirst to=$&tlast
meas tran postlow min vpost from=$&tfirst to=$&tlast
let swingmain = 1000 * (mainhigh - mainlow)
let swingpost = 1000 * (posthigh - postlow)
echo main_swing_mvppd = $&swingmain
echo post_swing_mvppd = $&swingpost

* STAGE SWINGS
* Lowest swing a side over every output line of each stage, which the next stage's tail-less latches
* must see at 0.3 V or more.
foreach stage ser16 ser8 ser4
  let lowest_$stage = 1
end
foreach line xtree.s16_0p xtree.s16_0n xtree.s16_1p xtree.s16_1n xtree.s16_2p xtree.s16_2n xtree.s16_3p xtree.s16_3n xtree.s16_4p xtree.s16_4n xtree.s16_5p xtree.s16_5n xtree.s16_6p xtree.s16_6n xtree.s16_7p xtree.s16_7n
  meas tran linehigh max v($line) from=$&tfirst to=$&tlast
  meas tran linelow min v($line) from=$&tfirst to=$&tlast
  let lowest_ser16 = min(lowest_ser16, linehigh - linelow)
end
foreach line xtree.s8_0p xtree.s8_0n xtree.s8_1p xtree.s8_1n xtree.s8_2p xtree.s8_2n xtree.s8_3p xtree.s8_3n
  meas tran linehigh max v($line) from=$&tfirst to=$&tlast
  meas tran linelow min v($line) from=$&tfirst to=$&tlast
  let lowest_ser8 = min(lowest_ser8, linehigh - linelow)
end
foreach line s4_0p s4_0n s4_1p s4_1n
  meas tran linehigh max v($line) from=$&tfirst to=$&tlast
  meas tran linelow min v($line) from=$&tfirst to=$&tlast
  let lowest_ser4 = min(lowest_ser4, linehigh - linelow)
end
foreach stage ser16 ser8 ser4
  let mv = 1000 * lowest_$stage
  echo swing_mv_$stage = $&mv
end

* STAGE CURRENTS
* Every cell current flows through its two loads, so a stage's current is the sum of their drops over R.
* Each stage's muxes carry larger loads than its latches, so their drops are summed apart.
let drop16 = 0 * vmain
let drop8 = 0 * vmain
let drop4 = 0 * vmain
let mux16 = 0 * vmain
let mux8 = 0 * vmain
let mux4 = 0 * vmain
let dropfinal = 0 * vmain
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_0.heldap)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_0.heldan)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_0.retimedbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_0.retimedbn)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_0.heldbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_0.heldbn)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_0p)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_0n)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_1.heldap)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_1.heldan)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_1.retimedbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_1.retimedbn)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_1.heldbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_1.heldbn)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_1p)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_1n)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_2.heldap)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_2.heldan)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_2.retimedbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_2.retimedbn)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_2.heldbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_2.heldbn)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_2p)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_2n)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_3.heldap)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_3.heldan)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_3.retimedbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_3.retimedbn)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_3.heldbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_3.heldbn)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_3p)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_3n)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_4.heldap)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_4.heldan)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_4.retimedbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_4.retimedbn)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_4.heldbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_4.heldbn)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_4p)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_4n)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_5.heldap)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_5.heldan)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_5.retimedbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_5.retimedbn)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_5.heldbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_5.heldbn)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_5p)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_5n)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_6.heldap)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_6.heldan)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_6.retimedbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_6.retimedbn)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_6.heldbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_6.heldbn)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_6p)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_6n)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_7.heldap)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_7.heldan)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_7.retimedbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_7.retimedbn)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_7.heldbp)
let drop16 = drop16 + v(vddtree) - v(xtree.xser16_7.heldbn)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_7p)
let mux16 = mux16 + v(vddtree) - v(xtree.s16_7n)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_0.heldap)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_0.heldan)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_0.retimedbp)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_0.retimedbn)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_0.heldbp)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_0.heldbn)
let mux8 = mux8 + v(vddtree) - v(xtree.s8_0p)
let mux8 = mux8 + v(vddtree) - v(xtree.s8_0n)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_1.heldap)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_1.heldan)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_1.retimedbp)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_1.retimedbn)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_1.heldbp)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_1.heldbn)
let mux8 = mux8 + v(vddtree) - v(xtree.s8_1p)
let mux8 = mux8 + v(vddtree) - v(xtree.s8_1n)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_2.heldap)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_2.heldan)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_2.retimedbp)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_2.retimedbn)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_2.heldbp)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_2.heldbn)
let mux8 = mux8 + v(vddtree) - v(xtree.s8_2p)
let mux8 = mux8 + v(vddtree) - v(xtree.s8_2n)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_3.heldap)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_3.heldan)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_3.retimedbp)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_3.retimedbn)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_3.heldbp)
let drop8 = drop8 + v(vddtree) - v(xtree.xser8_3.heldbn)
let mux8 = mux8 + v(vddtree) - v(xtree.s8_3p)
let mux8 = mux8 + v(vddtree) - v(xtree.s8_3n)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_0.heldap)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_0.heldan)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_0.retimedbp)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_0.retimedbn)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_0.heldbp)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_0.heldbn)
let mux4 = mux4 + v(vddtree) - v(s4_0p)
let mux4 = mux4 + v(vddtree) - v(s4_0n)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_1.heldap)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_1.heldan)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_1.retimedbp)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_1.retimedbn)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_1.heldbp)
let drop4 = drop4 + v(vddtree) - v(xtree.xser4_1.heldbn)
let mux4 = mux4 + v(vddtree) - v(s4_1p)
let mux4 = mux4 + v(vddtree) - v(s4_1n)
let dropfinal = dropfinal + v(vddfinal) - v(xfinal.heldevenp)
let dropfinal = dropfinal + v(vddfinal) - v(xfinal.heldevenn)
let dropfinal = dropfinal + v(vddfinal) - v(xfinal.retimedoddp)
let dropfinal = dropfinal + v(vddfinal) - v(xfinal.retimedoddn)
let dropfinal = dropfinal + v(vddfinal) - v(xfinal.heldoddp)
let dropfinal = dropfinal + v(vddfinal) - v(xfinal.heldoddn)
let dropfinal = dropfinal + v(vddfinal) - v(xfinal.lastoddp)
let dropfinal = dropfinal + v(vddfinal) - v(xfinal.lastoddn)
let dropfinal = dropfinal + v(vddfinal) - v(xfinal.lateevenp)
let dropfinal = dropfinal + v(vddfinal) - v(xfinal.lateevenn)
let r16 = @r.xtree.xser16_0.xhold_a.rp[resistance]
let r8 = @r.xtree.xser8_0.xhold_a.rp[resistance]
let r4 = @r.xtree.xser4_0.xhold_a.rp[resistance]
let rmux16 = @r.xtree.xser16_0.xmux.rp[resistance]
let rmux8 = @r.xtree.xser8_0.xmux.rp[resistance]
let rmux4 = @r.xtree.xser4_0.xmux.rp[resistance]
let rlatch = @r.xfinal.xhold_even.rp[resistance]
let rmux = @r.xfinal.xmain.rp[resistance]
let ser16 = drop16 / r16 + mux16 / rmux16
let ser8 = drop8 / r8 + mux8 / rmux8
let ser4 = drop4 / r4 + mux4 / rmux4
let final = dropfinal / rlatch + (2 * v(vddfinal) - v(mainp) - v(mainn) + 2 * v(vddfinal) - v(postp) - v(postn)) / rmux
let itree = -i(vtree)
let ifinal = -i(vfinal)
foreach stage ser16 ser8 ser4 final itree ifinal
  meas tran avg_$stage avg $stage from=$&tfirst to=$&tlast
  let ma = 1000 * avg_$stage
  echo current_ma_$stage = $&ma
end
.endc
.end
