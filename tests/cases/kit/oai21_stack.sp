* OAI21 stage, Y = !((A + C) B), without parasitics
.subckt OAI21CASE VSS VDD A B C Y
NM0 Y B N_M0_s VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d A VSS VSS nmos_rvt L=2e-08 nfin=2
NM2 N_M0_s C VSS VSS nmos_rvt L=2e-08 nfin=2
NM3 VDD A N_M3_s VDD pmos_rvt L=2e-08 nfin=2
NM4 N_M3_s C Y VDD pmos_rvt L=2e-08 nfin=2
NM5 Y B VDD VDD pmos_rvt L=2e-08 nfin=1
R0 N_M1_d N_M0_s 1
.ends
