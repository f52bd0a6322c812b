* extracted arrays, capacitance from the top plate's AC current
.lib cornerCAP.lib cap_{{ cap }}
.temp {{ temp }}
.options num_threads=1
* Unlabelled metal reached only by capacitors leaves the operating point
* singular, so every node is given a shunt to ground far above the
* capacitors' reactance.
.options rshunt=1e15
.include {{ netlist }}

{% for nodes in instances %}
VD{{ loop.index0 }} d{{ loop.index0 }} 0 dc 0 ac 1
VT{{ loop.index0 }} t{{ loop.index0 }} 0 dc 0
X{{ loop.index0 }} {{ nodes | join(" ") }} {{ subckt }}
{% endfor %}

.control
set numdgt=10
ac lin 1 {{ freq }} {{ freq }}
{% for nodes in instances %}
let c{{ loop.index0 }} = mag(i(vt{{ loop.index0 }})) / (2 * pi * {{ freq }})
print c{{ loop.index0 }}
{% endfor %}
.endc
.end
