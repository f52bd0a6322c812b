* sampling: sar8_bootsw on both arrays, {{ corner.name }}
* ----------------------------------------------------------------------
* sampling.sp.j2  tracks and holds of both switches on the arrays
* ----------------------------------------------------------------------
{% if header %}.include {{ header }}
{% else %}{{ libs }}
.temp {{ corner.temp }}
{% endif -%}
.include {{ switch }}
.include {{ cdac }}
.options num_threads=1{% for key, value in options.items() %} {{ key }}={{ value }}{% endfor %}

* ----------------------------------------------------------------------
* supply, clock and input
* ----------------------------------------------------------------------
VDD vdd 0 {{ corner.vdd }}
VCLKS clks 0 pwl({{ pwl(plan.clock) }})

* The differential input is level + amplitude sin(wt + phase). The phase
* steps in each hold so that every track sees the sine at its true phase.
VLEVEL level 0 pwl({{ pwl(plan.level) }})
VAMPLITUDE amplitude 0 pwl({{ pwl(plan.amplitude) }})
VPHASE phase 0 pwl({{ pwl(plan.phase) }})
BINP inp 0 v = {{ corner.vdd / 2 }} + 0.5 * (v(level) + v(amplitude) * sin({{ omega }} * time + v(phase)))
BINN inn 0 v = {{ corner.vdd / 2 }} - 0.5 * (v(level) + v(amplitude) * sin({{ omega }} * time + v(phase)))

* test current into the P top plate
ITEST 0 ctopp pwl({{ pwl(plan.current) }})

* ----------------------------------------------------------------------
* switches and arrays, drivers in reset
* ----------------------------------------------------------------------
{% for name, nets in switches.items() -%}
{{ name }} {{ nets|join(" ") }} sar8_bootsw
{% endfor -%}
XARRAY ctopp ctopn 0 {{ ports[3:]|join(" ") }} sar8_cdac
CPARP ctopp 0 {{ "%.6g"|format(parasitic_ff) }}f
CPARN ctopn 0 {{ "%.6g"|format(parasitic_ff) }}f
{% for port, level, ohm in drivers -%}
R{{ port }} {{ port }} {{ level }} {{ "%.6g"|format(ohm) }}
{% endfor %}
.ic v(ctopp)={{ plan.start_v["ctopp"] }} v(ctopn)={{ plan.start_v["ctopn"] }}

.control
save {{ vectors|join(" ") }} v(ctopp) v(ctopn) v(inp) v(inn)
tran 10p {{ "%.9g"|format(plan.stop_ns) }}n 0 {{ max_step }}n
{% for read in plan.reads -%}
meas tran {{ read.name }} find v({{ read.node }}) at={{ "%.9g"|format(read.time_ns) }}n
{% endfor -%}
let vdiff = v(ctopp) - v(ctopn)
meas tran droop_high max vdiff from={{ "%.9g"|format(plan.droop_ns[0]) }}n to={{ "%.9g"|format(plan.droop_ns[1]) }}n
meas tran droop_low min vdiff from={{ "%.9g"|format(plan.droop_ns[0]) }}n to={{ "%.9g"|format(plan.droop_ns[1]) }}n
set filetype=binary
write {{ raw }} {{ vectors|join(" ") }}
rusage totiter traniter tranpoints trancuriters time
.endc
.end
