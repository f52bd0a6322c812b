* Test input for test_extract.py: elements outside any subcircuit
X0 OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 IN OUT 1.2f
