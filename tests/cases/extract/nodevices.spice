* Test input for test_extract.py: a subcircuit with capacitors only
.subckt amp IN OUT VDD VSS
C0 IN OUT 1.2f
.ends
