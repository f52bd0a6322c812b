* logic_delay: register, drivers and clock gate of one SAR cycle at {{ corner }}
* ----------------------------------------------------------------------
* path.sp  the Liberty logic path with kit stdcells
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_{{ corner }}
.include {{ cells }}
.temp {{ temp }}
.options num_threads=1

* supplies
VDD   VDD  0  {{ vdd }}
VSS   VSS  0  0

* inputs and held pins
{% for line in sources %}
{{ line }}
{% endfor %}

* stages, each loaded by the next
{% for line in instances %}
{{ line }}
{% endfor %}

* fixed loads
{% for line in loads %}
{{ line }}
{% endfor %}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}
{% for line in measures %}
{{ line }}
{% endfor %}
.endc
.end
