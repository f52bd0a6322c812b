* Test input for test_extract.py: ext2spice output with a device subcell before the cell

.subckt nmos a_68_n36# sub a_94_0# a_0_0#
X0 a_94_0# a_68_n36# a_0_0# sub sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
C0 a_0_0# a_94_0# 0.05f
C1 a_68_n36# sub 0.05f
.ends

.subckt amp OUT IN VDD VSS
Xnmos_0 IN VSS OUT VSS nmos
X1 OUT IN VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
C0 OUT VSS 2f
C1 IN OUT 0.5f
.ends
