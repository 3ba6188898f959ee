* Made-up cell for the function check: a two-input NAND on the kit's device models,
* whose Liberty in made_up.lib describes it as a NOR
.subckt MADEUPx1 VSS VDD A B Y
M0 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
M1 Y B VDD VDD pmos_rvt L=2e-08 nfin=2
M2 Y A N1 VSS nmos_rvt L=2e-08 nfin=2
M3 N1 B VSS VSS nmos_rvt L=2e-08 nfin=2
.ends MADEUPx1
