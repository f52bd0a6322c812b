* Test input for test_extract.py: three capacitors whose float sum depends on their order

.subckt amp IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
C0 OUT VSS 0.1f
C1 OUT VSS 0.2f
C2 OUT VSS 0.3f
.ends
