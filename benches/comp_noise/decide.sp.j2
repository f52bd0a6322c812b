* comp_noise: clocked decisions of sar8_comp with input noise
* ----------------------------------------------------------------------
* decide.sp  clocked decisions with trnoise at INP
* ----------------------------------------------------------------------
.include {{ header }}
.include {{ netlist }}
.param state=1
.options klu

* supplies and clock
VDD   VDD  0  {vdd}
VSS   VSS  0  0
VCLK  CLK  0  pulse(0 {vdd} {{ delay }} {{ rise }} {{ rise }} 10n 20n)

* inputs, noise in series with INP
VNSE  INP  INPX  dc 0 trnoise({{ amplitude }} {{ interval }} 0 0)
VINP  INPX 0     {{ vcm }}
VINN  INN  0     {{ vcm }}

XDUT  VDD VSS CLK INP INN OUTP OUTN RDY  sar8_comp

* decided once RDY is high and the SR latch has settled
BSET  settled  0  V = min(v(RDY), abs(v(OUTP) - v(OUTN)))

* previous decision held by the SR latch
.ic v(OUTP)={vdd*state} v(OUTN)={vdd*(1-state)}

.control
set num_threads=1
set noinit
{% for group in groups %}

* ---------------------------------------------------------------------
* decisions after a decision of {{ group.state }}
* ---------------------------------------------------------------------
alterparam state={{ group.state }}
reset
stop when v(settled) > {{ settled }}
{% for decision in group.decisions %}
alter VINP dc = {{ decision.inp }}
alter VINN dc = {{ decision.inn }}
tran {{ interval }} {{ stop }}
let last = length(time) - 1
let out = v(OUTP)[last]
let done = v(settled)[last]
let finish = time[last]
echo decision {{ decision.index }} {{ decision.input }} $&out $&done $&finish
destroy all
{% endfor %}
{% endfor %}
.endc
.end
