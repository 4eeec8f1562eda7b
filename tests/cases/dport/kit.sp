.subckt PM_INVx1_ASAP7_75t_R%A vss 3 9
c1 3 vss 0.01f $X=0.081 $Y=0.135
r1 3 9 10.5 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1
+ $X=0.081 $Y=0.2025 $X2=0.081 $Y2=0.1595
.ends

*
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
*
* VSS VSS
*

M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g
+ PM_INVx1_ASAP7_75t_R%A
.ends

.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
.ends
