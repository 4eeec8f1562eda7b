sense_cmp block bench
.include corner.spice
.include circuits/sense_cmp.sp

* SUPPLIES
.param cm=0.55
Vdd vdd 0 pwl(0 0 100p {vdd})
Vddl vddl 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* STROBE
Vclk clksrc 0 pulse(0 {vdd} 1n 20p 20p 980p 2n)
Rclk clksrc cmpclk 200

* PAD DRIVE
* One input per strobe, changed in the precharge half. txp alone steps by 10 mV while strobe 8 is held, for the input capacitance
Vdiff vdiff 0 pwl(0n 20m 2.3n 20m 2.32n -20m 4.3n -20m 4.32n 2m 6.3n 2m 6.32n -2m 8.3n -2m 8.32n 1m 10.3n 1m 10.32n -1m 12.3n -1m 12.32n 0.5m 14.3n 0.5m 14.32n -0.5m 16.3n -0.5m 16.32n 20m 20.3n 20m 20.32n 1m 22.3n 1m 22.32n -1m 24.3n -1m 24.32n 20m 26.3n 20m 26.32n -20m 28.3n -20m 28.32n 20m 30.3n 20m 30.32n -20m 32.3n -20m 32.32n 20m 34.3n 20m 34.32n -20m 36.3n -20m 36.32n -2m 68.3n 2m 68.32n 18m 116.3n 66m 116.32n -66m 164.3n -18m)
Vstep vstep 0 pwl(0 0 17.4n 0 17.42n 10m 18.4n 10m 18.42n 0)
Bp srcp 0 v={cm}+v(vdiff)/2+v(vstep)
Bn srcn 0 v={cm}-v(vdiff)/2
Rp srcp txp 25
Rn srcn txn 25

* SWAP AND TRIM CODES
Vswap1 swap1d 0 pwl(0n 0 24.3n 0 24.32n {vdd} 36.3n {vdd} 36.32n 0)
Rswap1 swap1d swap1 1k
Vswap0 swap0d 0 pwl(0n 0 20.3n 0 20.32n {vdd} 24.3n {vdd} 24.32n 0 32.3n 0 32.32n {vdd} 36.3n {vdd} 36.32n 0)
Rswap0 swap0d swap0 1k
Vtrim5 trim5d 0 pwl(0n 0 28.3n 0 28.32n {vdd} 34.3n {vdd} 34.32n 0 116.3n 0 116.32n {vdd})
Rtrim5 trim5d trim5 1k
Vtrim4 trim4d 0 pwl(0n 0 68.3n 0 68.32n {vdd})
Rtrim4 trim4d trim4 1k
Vtrim3 trim3d 0 pwl(0n 0 68.3n 0 68.32n {vdd})
Rtrim3 trim3d trim3 1k
Vtrim2 trim2d 0 pwl(0n 0 24.3n 0 24.32n {vdd} 36.3n {vdd} 36.32n 0 68.3n 0 68.32n {vdd})
Rtrim2 trim2d trim2 1k
Vtrim1 trim1d 0 pwl(0n 0 68.3n 0 68.32n {vdd})
Rtrim1 trim1d trim1 1k
Vtrim0 trim0d 0 pwl(0n 0 68.3n 0 68.32n {vdd})
Rtrim0 trim0d trim0 1k

* COMPARATOR AND LOAD
Xcmp vdd vss txp txn cmpclk swap1 swap0 trim5 trim4 trim3 trim2 trim1 trim0 cmpout sense_cmp
Nloadp loadx cmpout vddl vddl pmos_lvt l=21n nfin=2
Nloadn loadx cmpout vss vss nmos_lvt l=21n nfin=2
Cwire cmpout vss {1f*wirescale}

.tran 1p 164.5n uic

.control
run
let on = v(cmpout)/v(vdd)
let ck = v(cmpclk)/v(vdd)
let vd = (v(srcp)-v(srcn))*1000
let ipad = (v(srcp)-v(txp))/25

* DECISIONS
meas tran dec_p2mv find on at=6.9n
meas tran dec_n2mv find on at=8.9n
meas tran dec_p1mv find on at=10.9n
meas tran dec_n1mv find on at=12.9n
meas tran dec_p05mv find on at=14.9n
meas tran dec_n05mv find on at=16.9n
meas tran dec_cross_p1mv find on at=22.9n
meas tran dec_cross_n1mv find on at=24.9n
meas tran dec_txp_trimp4_p20 find on at=26.9n
meas tran dec_txp_trimp4_n20 find on at=28.9n
meas tran dec_txp_trimn4_p20 find on at=30.9n
meas tran dec_txp_trimn4_n20 find on at=32.9n
meas tran dec_sw11_trimn4 find on at=34.9n
meas tran dec_sw11_trimp4 find on at=36.9n

* DELAY
meas tran dly4 trig ck val=0.5 rise=1 td=8.5n targ on val=0.5 cross=1 td=8.5n
meas tran dly5 trig ck val=0.5 rise=1 td=10.5n targ on val=0.5 cross=1 td=10.5n
meas tran dly2 trig ck val=0.5 rise=1 td=4.5n targ on val=0.5 cross=1 td=4.5n
let delay_p1mv_ps = dly4*1e12
let delay_n1mv_ps = dly5*1e12
let delay_2mv_ps = dly2*1e12

* SUPPLY CURRENT
meas tran ivdd avg i(Vdd) from=4.9n to=16.9n
let supply_ua = -ivdd*1e6

* INPUT CAPACITANCE
meas tran qeval integ ipad from=17.35n to=17.95n
meas tran qprech integ ipad from=18.35n to=18.95n
let cin_eval_ff = qeval/10m*1e15
let cin_precharge_ff = -qprech/10m*1e15

* FLIP POINTS
meas tran flip0 find vd when on=0.5 rise=1 from=36.4n
meas tran flipp31 find vd when on=0.5 rise=1 from=68.4n
meas tran flipn31 find vd when on=0.5 rise=1 from=116.4n
let reach_p31_mv = flipp31 - flip0
let reach_n31_mv = flipn31 - flip0
let trim_step_mv = (flipp31 - flipn31)/62

* SUMMARY
echo "ramp step per strobe (mV) = 0.25 2 2"
print flip0
print flipp31
print flipn31
print reach_p31_mv
print reach_n31_mv
print trim_step_mv
print delay_p1mv_ps
print delay_n1mv_ps
print delay_2mv_ps
print supply_ua
print cin_precharge_ff
print cin_eval_ff
.endc

.end
