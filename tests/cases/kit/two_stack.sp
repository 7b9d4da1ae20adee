* Two-high n stack with a parasitic subcircuit on each net
.subckt PM_TWO%Y vss 3 1 2
c1 1 vss 0.01f
r1 3 1 10
r2 1 2 5
.ends

.subckt PM_TWO%MID vss 2 1
r1 2 1 0.2
.ends

.subckt TWO VSS VDD A B Y
NM0 N_M0_d A N_M0_s VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d B VSS VSS nmos_rvt L=2e-08 nfin=2
NM2 Y A VDD VDD pmos_rvt L=2e-08 nfin=1
NM3 VDD B Y VDD pmos_rvt L=2e-08 nfin=1
x_PM_TWO%Y vss Y N_M0_d N_Y_1 PM_TWO%Y
x_PM_TWO%MID vss N_M0_s N_M1_d PM_TWO%MID
.ends
