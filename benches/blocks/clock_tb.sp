clock path bench, clk_in to rate_mux to three dividers to cml2cmos, full speed
.include corner.spice
.include circuits/bias.sp
.include circuits/clk_in.sp
.include circuits/rate_mux.sp
.include circuits/div2.sp
.include circuits/div2_medium.sp
.include circuits/div2_slow.sp
.include circuits/cml2cmos.sp

.param period=80p release=6.05n

* SUPPLIES, ONE PER BLOCK FOR ITS CURRENT
Vddbias vddbias 0 pwl(0 0 100p {vdd})
Vddclkin vddclkin 0 pwl(0 0 100p {vdd})
Vddmux vddmux 0 pwl(0 0 100p {vdd})
Vddpre vddpre 0 pwl(0 0 100p {vdd})
Vdddiv42 vdddiv42 0 pwl(0 0 100p {vdd})
Vdddiv84 vdddiv84 0 pwl(0 0 100p {vdd})
Vdddiv168 vdddiv168 0 pwl(0 0 100p {vdd})
Vddc2c vddc2c 0 pwl(0 0 100p {vdd})
Vddload vddload 0 pwl(0 0 100p {vdd})

* REFERENCE CURRENT, 100 UA WITH A 10 MEG SOURCE RESISTANCE
Iref 0 iref 100u
Rirefsource iref 0 10Meg

* BENCH CLOCK, 12.5 GHZ SINE, 0.4 V PEAK TO PEAK OPEN CIRCUIT A SIDE BEHIND 50 OHM
Vclkp clkp_src 0 sin(0.2 0.2 1.25e+10 5.07500e-10 0 0)
Vclkn clkn_src 0 sin(0.2 -0.2 1.25e+10 5.07500e-10 0 0)
Rclkp clkp_src padp 50
Rclkn clkn_src padn 50

* HOST CONTROLS THROUGH 200 OHM
* The reset falls about 25 ps after a ckf rising edge and the next ckf rising edge samples it. ck42
* first rises one ckf period after that edge, ck84 three and ck168 seven, and wclk four more.
Vrst rstsrc 0 pwl(0 0 100p {vdd} {release} {vdd} {release+20p} 0)
Rrst rstsrc rst 200
Vhalf halfsrc 0 0
Rhalf halfsrc half 200

* CLOCK PATH
Xbias vddbias 0 iref vbcs vbref bias
Xclkin vddclkin 0 padp padn vbcs ckp ckn clk_in
Xprescaler vddpre 0 ckp ckn rst bp bn div2
Xratemux vddmux 0 vbcs ckp ckn bp bn half ckfp ckfn rate_mux
Xdiv42 vdddiv42 0 ckfp ckfn rst ck42p ck42n div2_medium
Xdiv84 vdddiv84 0 ck42p ck42n rst ck84p ck84n div2_slow
Xdiv168 vdddiv168 0 ck84p ck84n rst ck168p ck168n div2_slow
* cml2cmos takes ck168n on its ckp input, as in the lane.
Xcml2cmos vddc2c 0 ck168n ck168p wclk cml2cmos

* LOADS
* Final stage, five latches and two muxes: SRAM clock switches of 340 fins on ckfp and 310 on ckfn.
Nfinalp 0 ckfp 0 0 nmos_sram l=21n nfin=340
Nfinaln 0 ckfn 0 0 nmos_sram l=21n nfin=310
* The two 4:2 cells on ck42: SRAM latch switches with their dummies, and the RVT mux switches.
Nser42p 0 ck42p 0 0 nmos_sram l=21n nfin=112
Nser42n 0 ck42n 0 0 nmos_sram l=21n nfin=112
Nmux42p 0 ck42p 0 0 nmos_rvt l=21n nfin=12
Nmux42n 0 ck42n 0 0 nmos_rvt l=21n nfin=12
* The 8:4 cells on ck84 and the 16:8 cells on ck168, RVT latch switches with their dummies and SRAM mux switches
Nser84p 0 ck84p 0 0 nmos_rvt l=21n nfin=40
Nser84muxp 0 ck84p 0 0 nmos_sram l=21n nfin=8
Nser84n 0 ck84n 0 0 nmos_rvt l=21n nfin=40
Nser84muxn 0 ck84n 0 0 nmos_sram l=21n nfin=8
Nser168p 0 ck168p 0 0 nmos_rvt l=21n nfin=40
Nser168muxp 0 ck168p 0 0 nmos_sram l=21n nfin=8
Nser168n 0 ck168n 0 0 nmos_rvt l=21n nfin=40
Nser168muxn 0 ck168n 0 0 nmos_sram l=21n nfin=8
* Sixteen flip-flop clock pins (0.5 fF each) as inverter gates, plus 20 fF of logic and wire.
Nflopn flopn wclk 0 0 nmos_lvt l=21n nfin=64
Nflopp flopn wclk vddload vddload pmos_lvt l=21n nfin=64
Clogic wclk 0 20f

.tran 0.5p 10.5n uic

* DIVIDER PERIODS
.meas tran period_b trig par('v(bp)-v(bn)') val=0 td=7n rise=1 targ par('v(bp)-v(bn)') val=0 td=7n rise=2
.meas tran period_ck42 trig par('v(ck42p)-v(ck42n)') val=0 td=7n rise=1 targ par('v(ck42p)-v(ck42n)') val=0 td=7n rise=2
.meas tran period_ck84 trig par('v(ck84p)-v(ck84n)') val=0 td=7n rise=1 targ par('v(ck84p)-v(ck84n)') val=0 td=7n rise=2
.meas tran period_ck168 trig par('v(ck168p)-v(ck168n)') val=0 td=7n rise=1 targ par('v(ck168p)-v(ck168n)') val=0 td=7n rise=2
.meas tran period_wclk trig v(wclk) val={vdd/2} td=7n rise=1 targ v(wclk) val={vdd/2} td=7n rise=2

* SWINGS
.meas tran ckf_diffmax max par('v(ckfp)-v(ckfn)') from=9n to=10n
.meas tran ckf_diffmin min par('v(ckfp)-v(ckfn)') from=9n to=10n
.meas tran ckf_low min v(ckfp) from=9n to=10n
.meas tran ckf_high max v(ckfp) from=9n to=10n
.meas tran ck_diffmax max par('v(ckp)-v(ckn)') from=9n to=10n
.meas tran ck_diffmin min par('v(ckp)-v(ckn)') from=9n to=10n
.meas tran ck_low min v(ckp) from=9n to=10n
.meas tran ck42_low min v(ck42p) from=8n to=10n
.meas tran ck42_high max v(ck42p) from=8n to=10n
.meas tran vbcs_v find v(vbcs) at=9n
.meas tran vbref_v find v(vbref) at=9n

* WORD CLOCK
.meas tran wclk_in_reset find v(wclk) at={release-0.5n}
.meas tran wclk_mean avg v(wclk) from=7.94n to=10.5n
.meas tran wclk_rise trig v(wclk) val={0.2*vdd} td=7n rise=1 targ v(wclk) val={0.8*vdd} td=7n rise=1

* SUPPLY CURRENTS OVER FOUR WORD-CLOCK PERIODS
.meas tran i_bias avg i(Vddbias) from=7.94n to=10.5n
.meas tran i_clkin avg i(Vddclkin) from=7.94n to=10.5n
.meas tran i_ratemux avg i(Vddmux) from=7.94n to=10.5n
.meas tran i_prescaler avg i(Vddpre) from=7.94n to=10.5n
.meas tran i_div42 avg i(Vdddiv42) from=7.94n to=10.5n
.meas tran i_div84 avg i(Vdddiv84) from=7.94n to=10.5n
.meas tran i_div168 avg i(Vdddiv168) from=7.94n to=10.5n
.meas tran i_cml2cmos avg i(Vddc2c) from=7.94n to=10.5n

* CLOCK-TO-OUTPUT DELAY OF THE 4:2 DIVIDER, RUNNING
* Both searches start midway between a ck42 crossing and the next ckf rise, about 30 ps from each,
* so a few ps of delay never pairs a ckf edge with the ck42 crossing before it.
.meas tran t_ckf_run when par('v(ckfp)-v(ckfn)')=0 rise=1 td=8.97n
.meas tran t_ck42_run when par('v(ck42p)-v(ck42n)')=0 cross=1 td=8.97n
.meas tran delay_ckf_to_ck42_run param='t_ck42_run-t_ckf_run'

* START AFTER RESET RELEASE
.meas tran t_ckf when par('v(ckfp)-v(ckfn)')=0 rise=1 td={release}
.meas tran t_ck42 when par('v(ck42p)-v(ck42n)')=0 rise=1 td={release}
.meas tran t_ck84 when par('v(ck84p)-v(ck84n)')=0 rise=1 td={release}
.meas tran t_ck168 when par('v(ck168p)-v(ck168n)')=0 rise=1 td={release}
.meas tran t_wclk when v(wclk)={vdd/2} rise=1 td={release}

.meas tran ckf_swing_mvppd param='1000*(ckf_diffmax-ckf_diffmin)'
.meas tran ck_swing_mvppd param='1000*(ck_diffmax-ck_diffmin)'
.meas tran wclk_duty_pct param='100*wclk_mean/vdd'
.meas tran delay_ckf_to_ck42 param='t_ck42-t_ckf'
.meas tran delay_ckf_to_ck84 param='t_ck84-t_ckf'
.meas tran delay_ckf_to_ck168 param='t_ck168-t_ckf'
.meas tran delay_ckf_to_wclk param='t_wclk-t_ckf'
.meas tran delay_ck168_to_wclk param='t_wclk-t_ck168'
.meas tran wclk_after_release param='t_wclk-release'
.meas tran supply_bias_ma param='-1000*i_bias'
.meas tran supply_clkin_ma param='-1000*i_clkin'
.meas tran supply_ratemux_ma param='-1000*i_ratemux'
.meas tran supply_prescaler_ma param='-1000*i_prescaler'
.meas tran supply_div42_ma param='-1000*i_div42'
.meas tran supply_div84_ma param='-1000*i_div84'
.meas tran supply_div168_ma param='-1000*i_div168'
.meas tran supply_dividers3_ma param='-1000*(i_div42+i_div84+i_div168)'
.meas tran supply_cml2cmos_ma param='-1000*i_cml2cmos'

.end
