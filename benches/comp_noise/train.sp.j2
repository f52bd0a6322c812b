* comp_noise: a train of clocked decisions of sar8_comp with input noise
* ----------------------------------------------------------------------
* train.sp  one decision a clock period, noise at INP
* ----------------------------------------------------------------------
.include {{ header }}
.include {{ netlist }}
.options klu {{ options }}

* supplies and clock
VDD   VDD  0  {vdd}
VSS   VSS  0  0
VCLK  CLK  0  pulse(0 {vdd} {{ delay }} {{ rise }} {{ rise }} {{ high }} {{ period }})

* inputs step while the clock is low, noise in series with INP
VNSE  INP  INPX  pwl({{ noise }})
VINP  INPX 0     pwl({{ inp }})
VINN  INN  0     pwl({{ inn }})

XDUT  VDD VSS CLK INP INN OUTP OUTN RDY  sar8_comp

* decided once RDY is high and the SR latch has settled
BSET  settled  0  V = min(v(RDY), abs(v(OUTP) - v(OUTN)))

* decision before the first one, held by the SR latch
.ic v(OUTP)={{ outp }} v(OUTN)={{ outn }}

.control
set num_threads=1
set noinit
tran {{ interval }} {{ stop }}{{ tmax }}
{% for decision in decisions %}
meas tran out{{ decision.index }} find v(OUTP) at={{ decision.sample }}
meas tran done{{ decision.index }} find v(settled) at={{ decision.sample }}
echo decision {{ decision.index }} {{ decision.input }} $&out{{ decision.index }} $&done{{ decision.index }} {{ decision.sample }}
{% endfor %}
.endc
.end
