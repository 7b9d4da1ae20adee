* Inverter with a pull-down gated by a net that no transistor drives
.subckt UNDRIVEN VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
NM2 Y N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=1
.ends

* NAND2 of A and N_M0_d, a net that S = 1 and T = 0 leave floating
.subckt FLOATING VSS VDD A S T Y
NM0 N_M0_d S VDD VDD pmos_rvt L=2e-08 nfin=2
NM1 N_M0_d T VSS VSS nmos_rvt L=2e-08 nfin=2
NM2 Y A N_M2_s VSS nmos_rvt L=2e-08 nfin=2
NM3 N_M2_s N_M0_d VSS VSS nmos_rvt L=2e-08 nfin=2
NM4 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
NM5 Y N_M0_d VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
