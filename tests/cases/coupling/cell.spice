* a cell of our own for the coupling reader: two signal pairs, a supply capacitor and a self loop
.subckt cup A B C VDD VSS
X0 A B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
C1 A B 1.5e-15
C2 B A 0.5f
C3 A C 2e-15
C4 A VSS 9e-15
C5 C VDD 300a
C6 B B 1e-15
.ends cup
