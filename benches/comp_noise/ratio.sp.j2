* comp_noise: trnoise through the static bias case of sar8_comp
* ----------------------------------------------------------------------
* ratio.sp  trnoise at INP of the static input pair
* ----------------------------------------------------------------------
.include {{ header }}

* bias, noise in series with INP
VCLK  CLK  0     {vdd}
VNSE  INP  INPX  dc 0 trnoise({{ amplitude }} {{ interval }} 0 0)
VINP  INPX 0     {{ vcm }}
VINN  INN  0     {{ vcm }}
VDP   dph  0     {{ vdp }}
VDN   dnh  0     {{ vdn }}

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
save v(op) v(on)
tran {{ interval }} {{ length }}
let out = v(op) - v(on)
wrdata {{ record }} out
.endc
.end
