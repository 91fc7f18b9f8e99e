* inv_1 drawn with devices of a kit that is not installed
.subckt inv_1 A Y VDD VSS
X0 Y A VDD VDD nokit_pmos w=0.89u l=0.13u
X1 Y A VSS VSS nokit_nmos w=0.6u l=0.13u
.ends inv_1
