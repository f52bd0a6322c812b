* comp_noise: static bias case of the sar8_comp input pair
* ----------------------------------------------------------------------
* noise.sp  input pair and tail held at the integration bias
* ----------------------------------------------------------------------
.include {{ header }}

* bias
VCLK  CLK  0  {vdd}
VINP  INP  0  {{ vcm }}  ac 1
VINN  INN  0  {{ vcm }}
VDP   dph  0  {{ vdp }}
VDN   dnh  0  {{ vdn }}

* input pair and tail copied from the cell
{% for line in devices -%}
{{ line }}
{% endfor %}
* drain currents sensed through 0 V sources
VSP   dpi  dph  0
VSN   dni  dnh  0
HSP   op   0    VSP  {{ transresistance }}
HSN   on   0    VSN  {{ transresistance }}

.control
set num_threads=1
op
echo bias $&v(tail) $&i(VSP) $&i(VSN)
noise v(op,on) VINP dec {{ points }} {{ start }} {{ end }}
setplot noise1
wrdata {{ spectrum }} onoise_spectrum inoise_spectrum
.endc
.end
