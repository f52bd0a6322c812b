* split-half capacitor array with ideal switches, top-plate common mode
* ----------------------------------------------------------------------
* array.sp.j2  ideal-switch copy of both capacitor arrays
* ----------------------------------------------------------------------
.options num_threads=1

{% macro bottom(name, start, moves, k) %}
{% if moves %}
V{{ name }} b{{ name }} 0 pwl(0 {{ start }} {{ 20000 + 10000 * k }}p {{ start }} {{ 20100 + 10000 * k }}p {{ vdd - start }})
{% else %}
V{{ name }} b{{ name }} 0 dc {{ start }}
{% endif %}
{% endmacro %}
{% set last = decisions | length - 1 %}
* ----------------------------------------------------------------------
* Sampling
* ----------------------------------------------------------------------
Vinp inp 0 dc {{ vin_p }}
Vinn inn 0 dc {{ vin_n }}
Vtrack track 0 pwl(0 {{ vdd }} 10n {{ vdd }} 10.1n 0)
Sp inp tp track 0 sw
Sn inn tn track 0 sw
.model sw sw vt={{ vdd / 2 }} vh=0.1 ron=10 roff=1e13

{% for side in ("p", "n") %}
{% set array = arrays[side] %}
* ----------------------------------------------------------------------
* Side {{ side }}
* ----------------------------------------------------------------------
{% for k in range(last) %}
{% set falls = (decisions[k] == 1) == (side == "p") %}
C{{ side }}h{{ k }} t{{ side }} b{{ side }}h{{ k }} {{ "%.10g" | format(array.high[k] * unit) }}f
{{ bottom(side ~ "h" ~ k, vdd, falls, k) -}}
C{{ side }}l{{ k }} t{{ side }} b{{ side }}l{{ k }} {{ "%.10g" | format(array.low[k] * unit) }}f
{{ bottom(side ~ "l" ~ k, 0, not falls, k) -}}
{% endfor %}
C{{ side }}last t{{ side }} b{{ side }}last {{ "%.10g" | format(array.last * unit) }}f
{{ bottom(side ~ "last", vdd, (decisions[last] == 1) == (side == "p"), last) -}}
C{{ side }}dummy t{{ side }} 0 {{ "%.10g" | format(array.dummy * unit) }}f
C{{ side }}par t{{ side }} 0 {{ "%.10g" | format(array.parasitic * unit) }}f

{% endfor %}
* ----------------------------------------------------------------------
* Common mode before each comparison
* ----------------------------------------------------------------------
.control
tran 10p {{ 20 + 10 * (last + 1) }}n 0 10p
let cm = 0.5 * (v(tp) + v(tn)) / {{ vdd }}
{% for k in range(last + 2) %}
meas tran cm{{ k }} find cm at={{ 19 + 10 * k }}n
{% endfor %}
.endc
.end
