* linearity: capacitance of every bottom-plate group to its top plate, one AC solve a side
.include {{ header }}
.include {{ netlist }}
.options num_threads=1

Xdut {{ ports|join(" ") }} sar8_cdac
Vground VSS 0 0
{% for port in ports if port != "VSS" %}
V{{ port }} {{ port }} 0 dc 0 ac 0
{%- endfor %}

.control
set numdgt=10
{%- for top, steps in sides %}
alter @V{{ top }}[acmag] = 1
ac lin 1 {{ freq }} {{ freq }}
{%- for step in steps %}
let {{ step.measure }} = imag(i(V{{ step.port }})) / (2 * pi * {{ freq }})
print {{ step.measure }}
{%- endfor %}
alter @V{{ top }}[acmag] = 0
{%- endfor %}
.endc
.end
