* Test input for test_extract.py: ext2spice output with mixed capacitance values

.subckt amp IN OUT
+ VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X1 OUT IN VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
C0 IN OUT 0.00298f
C1 OUT IN 1.2f
C2 IN VSS 0
C3 mid VSS 2e-15 $ **FLOATING
C4 OUT 0 .5f
C5 mid OUT 0.001p
C6 VDD OUT 3F
C7 IN 0 1e-16
C8 VDD VSS 2e-9u
C9 mid 0 2a
C10 VDD 0 1e-6n
C11 VDD 0 1e-12m
.ends
