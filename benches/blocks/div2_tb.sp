divider block bench, the lane's three dividers in a chain from an ideal-edge CML clock
.include corner.spice
.include circuits/div2_medium.sp
.include circuits/div2_slow.sp

* Lower swing to 0.2 or 0.25 to check the clock margin of the tail-less latches.
.param period=80p swing=0.3

* SUPPLY
Vdd vdd 0 pwl(0 0 100p {vdd})

* CML CLOCK THROUGH 50 OHM, 15 PS EDGES
Vckp ckpsrc 0 pulse({vdd-swing} {vdd} 1n 15p 15p {period/2-15p} {period})
Vckn cknsrc 0 pulse({vdd} {vdd-swing} 1n 15p 15p {period/2-15p} {period})
Rckp ckpsrc ckp 50
Rckn cknsrc ckn 50

* RESET FROM THE HOST, RELEASED IN A CLOCK-HIGH PHASE
Vrst rstsrc 0 pwl(0 0 100p {vdd} 2.055n {vdd} 2.075n 0)
Rrst rstsrc rst 200

* DIVIDER CHAIN WITH SER2 CLOCK LOADS
Xdiv1 vdd 0 ckp ckn rst q1p q1n div2_medium
Xdiv2 vdd 0 q1p q1n rst q2p q2n div2_slow
Xdiv3 vdd 0 q2p q2n rst q3p q3n div2_slow
Nloadp1 0 q1p 0 0 nmos_rvt l=21n nfin=48
Nloadn1 0 q1n 0 0 nmos_rvt l=21n nfin=48
Nloadp2 0 q2p 0 0 nmos_rvt l=21n nfin=48
Nloadn2 0 q2n 0 0 nmos_rvt l=21n nfin=48
Nloadp3 0 q3p 0 0 nmos_rvt l=21n nfin=48
Nloadn3 0 q3n 0 0 nmos_rvt l=21n nfin=48

.tran 0.5p 5n uic

* PERIODS AND LEVELS
.meas tran period_q1 trig par('v(q1p)-v(q1n)') val=0 td=3n rise=1 targ par('v(q1p)-v(q1n)') val=0 td=3n rise=2
.meas tran period_q2 trig par('v(q2p)-v(q2n)') val=0 td=3n rise=1 targ par('v(q2p)-v(q2n)') val=0 td=3n rise=2
.meas tran period_q3 trig par('v(q3p)-v(q3n)') val=0 td=3n rise=1 targ par('v(q3p)-v(q3n)') val=0 td=3n rise=2
.meas tran q1_low min v(q1p) from=3n to=5n
.meas tran q1_high max v(q1p) from=3n to=5n
.meas tran supply_three_ma avg i(Vdd) from=3.04n to=4.32n

* CLOCK-TO-OUTPUT DELAY, RUNNING
.meas tran t_ck_run when par('v(ckp)-v(ckn)')=0 rise=1 td=3n
.meas tran t_q1_run when par('v(q1p)-v(q1n)')=0 cross=1 td=3n
.meas tran delay_ck_to_q1 param='t_q1_run-t_ck_run'

* START AFTER RESET RELEASE
* rst is sampled on the first rising clock edge after the release, and q1 first rises one clock
* period later.
.meas tran t_ck when par('v(ckp)-v(ckn)')=0 rise=1 td=2.065n
.meas tran t_q1 when par('v(q1p)-v(q1n)')=0 rise=1 td=2.065n
.meas tran t_q2 when par('v(q2p)-v(q2n)')=0 rise=1 td=2.065n
.meas tran t_q3 when par('v(q3p)-v(q3n)')=0 rise=1 td=2.065n
.meas tran start_q1 param='t_q1-t_ck'
.meas tran start_q2 param='t_q2-t_ck'
.meas tran start_q3 param='t_q3-t_ck'
.end
