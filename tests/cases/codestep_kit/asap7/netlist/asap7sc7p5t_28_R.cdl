* Test input: a stand-in for the kit's standard-cell netlist, four cells in its format

.SUBCKT DFFASRHQNx1_ASAP7_75t_R CLK D QN RESETn SETn VDD VSS
MM1 clkn CLK VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM2 clkn CLK VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM3 QN D VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM4 QN D VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT INVx2_ASAP7_75t_R A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=162.00n l=20n nfin=6
MM1 Y A VDD VDD pmos_rvt w=162.00n l=20n nfin=6
.ENDS

.SUBCKT BUFx2_ASAP7_75t_R A VDD VSS Y
MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM1 AN A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM3 Y AN VSS VSS nmos_rvt w=162.00n l=20n nfin=6
MM0 Y AN VDD VDD pmos_rvt w=162.00n l=20n nfin=6
.ENDS

.SUBCKT BUFx4_ASAP7_75t_R A VDD VSS Y
MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM0 AN A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM3 Y AN VSS VSS nmos_rvt w=324.00n l=20n nfin=12
MM1 Y AN VDD VDD pmos_rvt w=324.00n l=20n nfin=12
.ENDS
