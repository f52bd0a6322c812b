* standin.spice: behavioural stand-in for sar8_comp, a test input of the decision deck
* The supply draws 1 uA until 20 ns and 0.5 uA after, RDY follows CLK through 100 kohm into
* the deck's 5 fF load, and OUTP and OUTN follow the input at once.
.subckt sar8_comp VDD VSS CLK INP INN OUTP OUTN RDY
BSUPPLY VDD VSS I = time < 20n ? 1u : 0.5u
ECLOCK  clock VSS CLK VSS 1
RDELAY  clock RDY 100k
BOUTP   OUTP VSS V = V(INP) > V(INN) ? V(VDD) : 0
BOUTN   OUTN VSS V = V(INP) > V(INN) ? 0 : V(VDD)
.ends sar8_comp
