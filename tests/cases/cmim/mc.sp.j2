* cap_cmim mismatch, {{ count }} plates with one ammeter each
* The seed is given here because seeds set in .spiceinit left the .param
* agauss draws changing from run to run with ngspice 45.
.option seed={{ seed }}
.lib cornerCAP.lib cap_typ_mismatch
.options num_threads=1

VS a 0 dc 0 ac 1
{% for index in range(count) %}
V{{ index }} a n{{ index }} dc 0
X{{ index }} n{{ index }} 0 cap_cmim w={{ w }}u l={{ l }}u
{% endfor %}

.control
ac lin 1 {{ freq }} {{ freq }}
wrdata draws.txt{% for index in range(count) %} i(V{{ index }}){% endfor %}

.endc
.end
