* Input A in two pull-down legs, Y = !(A (B + C))
.subckt DOUBLESTACK VSS VDD A B C Y
NM0 Y B N_M0_s VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M0_s A VSS VSS nmos_rvt L=2e-08 nfin=2
NM2 Y C N_M2_s VSS nmos_rvt L=2e-08 nfin=2
NM3 N_M2_s A VSS VSS nmos_rvt L=2e-08 nfin=2
NM4 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
NM5 N_M5_d B VDD VDD pmos_rvt L=2e-08 nfin=2
NM6 Y C N_M5_d VDD pmos_rvt L=2e-08 nfin=2
.ends

* Input A at the foot of a pull-down stack in each of two stages
.subckt TWOSTAGE VSS VDD A B Y
NM0 MID B N_M0_s VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M0_s A VSS VSS nmos_rvt L=2e-08 nfin=2
NM2 MID A VDD VDD pmos_rvt L=2e-08 nfin=2
NM3 VDD B MID VDD pmos_rvt L=2e-08 nfin=2
NM4 Y MID N_M4_s VSS nmos_rvt L=2e-08 nfin=2
NM5 N_M4_s A VSS VSS nmos_rvt L=2e-08 nfin=2
NM6 Y MID VDD VDD pmos_rvt L=2e-08 nfin=2
NM7 VDD A Y VDD pmos_rvt L=2e-08 nfin=2
.ends
