rate change bench, clk_in and prescaler into rate_mux, full to half to full speed
.include corner.spice
.include circuits/bias.sp
.include circuits/clk_in.sp
.include circuits/rate_mux.sp
.include circuits/div2.sp
.include circuits/div2_medium.sp

.param period=80p release=4.05n halfon=5.013n halfoff=7.537n

* SUPPLIES
Vdd vdd 0 pwl(0 0 100p {vdd})
Vddmux vddmux 0 pwl(0 0 100p {vdd})

* REFERENCE CURRENT, 100 UA WITH A 10 MEG SOURCE RESISTANCE
Iref 0 iref 100u
Rirefsource iref 0 10Meg

* BENCH CLOCK, 12.5 GHZ SINE, 0.4 V PEAK TO PEAK OPEN CIRCUIT A SIDE BEHIND 50 OHM
Vclkp clkp_src 0 sin(0.2 0.2 1.25e+10 5.07500e-10 0 0)
Vclkn clkn_src 0 sin(0.2 -0.2 1.25e+10 5.07500e-10 0 0)
Rclkp clkp_src padp 50
Rclkn clkn_src padn 50

* HOST CONTROLS THROUGH 200 OHM, HALF ASYNCHRONOUS TO THE CLOCK
Vrst rstsrc 0 pwl(0 0 100p {vdd} {release} {vdd} {release+20p} 0)
Rrst rstsrc rst 200
Vhalf halfsrc 0 pwl(0 0 {halfon} 0 {halfon+20p} {vdd} {halfoff} {vdd} {halfoff+20p} 0)
Rhalf halfsrc half 200

* CLOCK PATH
Xbias vdd 0 iref vbcs vbref bias
Xclkin vdd 0 padp padn vbcs ckp ckn clk_in
Xprescaler vdd 0 ckp ckn rst bp bn div2
Xratemux vddmux 0 vbcs ckp ckn bp bn half ckfp ckfn rate_mux
Xdiv42 vdd 0 ckfp ckfn rst ck42p ck42n div2_medium

* LOADS
* Final stage, five latches and two muxes: SRAM clock switches of 340 fins on ckfp and 310 on ckfn.
Nfinalp 0 ckfp 0 0 nmos_sram l=21n nfin=340
Nfinaln 0 ckfn 0 0 nmos_sram l=21n nfin=310
* The two 4:2 cells on ck42: SRAM latch switches with their dummies, and the RVT mux switches.
Nser42p 0 ck42p 0 0 nmos_sram l=21n nfin=112
Nser42n 0 ck42n 0 0 nmos_sram l=21n nfin=112
Nmux42p 0 ck42p 0 0 nmos_rvt l=21n nfin=12
Nmux42n 0 ck42n 0 0 nmos_rvt l=21n nfin=12

.tran 0.5p 10n uic

* CKF PERIOD IN EACH MODE
.meas tran period_full_before trig par('v(ckfp)-v(ckfn)') val=0 td=4.5n rise=1 targ par('v(ckfp)-v(ckfn)') val=0 td=4.5n rise=2
.meas tran period_half trig par('v(ckfp)-v(ckfn)') val=0 td=6.5n rise=1 targ par('v(ckfp)-v(ckfn)') val=0 td=6.5n rise=2
.meas tran period_full_after trig par('v(ckfp)-v(ckfn)') val=0 td=9n rise=1 targ par('v(ckfp)-v(ckfn)') val=0 td=9n rise=2
.meas tran period_ck42_half trig par('v(ck42p)-v(ck42n)') val=0 td=6.5n rise=1 targ par('v(ck42p)-v(ck42n)') val=0 td=6.5n rise=2
.meas tran ckf_half_diffmax max par('v(ckfp)-v(ckfn)') from=6.5n to=7.4n
.meas tran ckf_half_diffmin min par('v(ckfp)-v(ckfn)') from=6.5n to=7.4n
.meas tran ckf_half_swing_mvppd param='1000*(ckf_half_diffmax-ckf_half_diffmin)'
.meas tran i_ratemux avg i(Vddmux) from=9n to=10n
.meas tran supply_ratemux_ma param='-1000*i_ratemux'

.control
run
wrdata ckf.txt v(ckfp) v(ckfn) v(ck42p) v(ck42n) v(half) v(xratemux.selp) v(xratemux.seln)
quit
.endc
.end
