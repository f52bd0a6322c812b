* Test input for test_extract.py: a capacitance with a unit after the suffix
.subckt amp IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 IN OUT 1.2fF
.ends
