* Kit case: two subcircuits with continued device and resistor lines

.subckt PM_TINYx1_ASAP7_75t_R%A vss 5 3
c1 3 vss 0.0047f $X=0.072 $Y=0.135
r1 5 4 0.046 $w=1.44e-08 $l=3.15e-08 $layer=M1 $X=0.027
+ $Y=0.198 $X2=0.027 $Y2=0.1665
r2 4 3 0.0499 $w=1.44e-08 $l=3.15e-08 $layer=M1
r3 4 3 0.05 $w=1.44e-08 $l=3.15e-08 $layer=M1
r4 4 3 0.0501 $w=1.44e-08 $l=3.15e-08 $layer=M1
.ends

.SUBCKT TINYx1_ASAP7_75t_R VSS VDD A Y
*
* A A
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125
+ $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08
+ W=8.1e-08 nfin=3 $X=0.125 $Y=0.162
x_PM_TINYx1_ASAP7_75t_R%A vss A
+ N_M0_g PM_TINYx1_ASAP7_75t_R%A
.ENDS

r9 9 9 0.001
