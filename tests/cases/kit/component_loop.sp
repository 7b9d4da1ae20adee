* Cross-coupled stages, N_M0_d = !(A N_M4_d), N_M4_d = !N_M0_d, Y = !N_M0_d
.subckt LOOPCASE VSS VDD A Y
NM0 N_M0_d A N_M0_s VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M0_s N_M4_d VSS VSS nmos_rvt L=2e-08 nfin=2
NM2 N_M0_d A VDD VDD pmos_rvt L=2e-08 nfin=2
NM3 VDD N_M4_d N_M0_d VDD pmos_rvt L=2e-08 nfin=2
NM4 N_M4_d N_M0_d VSS VSS nmos_rvt L=2e-08 nfin=2
NM5 N_M4_d N_M0_d VDD VDD pmos_rvt L=2e-08 nfin=2
NM6 Y N_M0_d VSS VSS nmos_rvt L=2e-08 nfin=2
NM7 Y N_M0_d VDD VDD pmos_rvt L=2e-08 nfin=2
.ends

* Inverter whose output also gates a load in its own stage
.subckt SELFLOAD VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
NM2 Y Y VSS VSS nmos_rvt L=2e-08 nfin=1
.ends
