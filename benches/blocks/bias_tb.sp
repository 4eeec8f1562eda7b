bias block bench
.include corner.spice
.include circuits/bias.sp
.include circuits/slice_reference.sp

* SUPPLY AND REFERENCE, 100 UA WITH A 10 MEG SOURCE RESISTANCE
Vdd vdd 0 {vdd}
Iref 0 irefpin 100u
Rirefsource irefpin 0 10Meg
Xbias vdd 0 irefpin vbcs vbref bias
Xlanereference vdd 0 irefpin vbslice slice_reference

* SLICE HALF ON VBREF, PAD LOW 0.2 V UNDER VDD
Vslice padlow 0 {vdd-0.2}
Npair padlow vdd slicesource 0 nmos_lvt l=21n nfin=128
Nslice slicesource vbref 0 0 nmos_lvt l=21n nfin=48

* SLICE HALF ON A LANE'S OWN REFERENCE
Vlaneslice lanepadlow 0 {vdd-0.2}
Nlanepair lanepadlow vdd laneslicesource 0 nmos_lvt l=21n nfin=128
Nlaneslice laneslicesource vbslice 0 0 nmos_lvt l=21n nfin=48

* CML STAGES ON VBCS, SWITCH ON, OWN SUPPLY
Vstage vstage 0 {vdd}
Rl84 vstage out84 {25k/84*rscale}
Nsw84 out84 vstage cs84 0 nmos_lvt l=21n nfin=84
Nt84 cs84 vbcs 0 0 nmos_lvt l=21n nfin=84
Rl16 vstage out16 {25k/16*rscale}
Nsw16 out16 vstage cs16 0 nmos_lvt l=21n nfin=16
Nt16 cs16 vbcs 0 0 nmos_lvt l=21n nfin=16

.control
op
let slice_ma = -1000*i(vslice)
let lane_slice_ma = -1000*i(vlaneslice)
let drop84 = v(vstage) - v(out84)
let drop16 = v(vstage) - v(out16)
let target = v(vdd)*0.3/0.7
let bias_ma = -1000*i(vdd)
echo "vbref_v = $&v(vbref)"
echo "vbcs_v = $&v(vbcs)"
echo "slice_ma = $&slice_ma"
echo "vbslice_v = $&v(vbslice)"
echo "lane_slice_ma = $&lane_slice_ma"
echo "slice_tail_vds_v = $&v(slicesource)"
echo "drop84_v = $&drop84"
echo "drop16_v = $&drop16"
echo "drop_target_v = $&target"
echo "bias_supply_ma = $&bias_ma"
.endc
.end
