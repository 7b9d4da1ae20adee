* Y = !A beside a net that side inputs S and T can tie to both rails
.subckt RAILSHORT VSS VDD A S T Y
NM0 N_M0_d S VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M0_d S VDD VDD pmos_rvt L=2e-08 nfin=2
NM2 N_M2_d N_M0_d VSS VSS nmos_rvt L=2e-08 nfin=2
NM3 N_M2_d T VDD VDD pmos_rvt L=2e-08 nfin=2
NM4 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
NM5 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
