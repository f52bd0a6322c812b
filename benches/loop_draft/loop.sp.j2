* sar8 draft loop, {{ corner.name }}, {{ conversions }} conversions, {{ setting.name }}
* ----------------------------------------------------------------------
* loop.sp.j2  draft conversion loop for the cost study
* ----------------------------------------------------------------------
{{ libs }}
.temp {{ corner.temp }}
.options num_threads=1 {{ setting.options | join_options }}
.option seed={{ seed }}
.include sg13g2_stdcell.spice
.include {{ comparator }}
.include {{ switch }}
.include {{ logic }}

* ----------------------------------------------------------------------
* supply and schedule
* ----------------------------------------------------------------------
VDD VDD 0 {{ corner.vdd }}
VRISE trise 0 dc {{ first_rise }}
VPHASE0 phase0 0 dc {{ phase }}
VPHASE1 phase1 0 dc {{ phase }}
VCHANGE tchange 0 dc 0
* CLKS is a pulse moved after each DONE, so that its edges stay breakpoints
VCLKS CLKS 0 pulse(0 {{ corner.vdd }} {{ first_rise - edge / 2 }} {{ edge }} {{ edge }} {{ sample_high - edge }} 1)

* ----------------------------------------------------------------------
* input, phase set per conversion
* ----------------------------------------------------------------------
* The phase moves to the next conversion's over a few ns after each DONE, while
* both switches are open, because a step there stops coarse solver settings.
Bphase phase 0 v = v(phase0) + (v(phase1) - v(phase0)) * 0.5 * (1 + tanh((time - v(tchange)) / {{ phase_edge }}))
BINP inp_src 0 v = {{ common_mode }} + {{ amplitude / 2 }} * sin({{ omega }} * (time - v(trise)) + v(phase))
BINN inn_src 0 v = {{ common_mode }} - {{ amplitude / 2 }} * sin({{ omega }} * (time - v(trise)) + v(phase))
RINP inp_src INP {{ source_ohm }}
RINN inn_src INN {{ source_ohm }}
CINP INP 0 {{ source_f }}
CINN INN 0 {{ source_f }}

* ----------------------------------------------------------------------
* sampling switches
* ----------------------------------------------------------------------
XSWP VDD 0 CLKS INP CTOPP draft_bootsw
XSWN VDD 0 CLKS INN CTOPN draft_bootsw

* ----------------------------------------------------------------------
* comparator, one seeded noise value per comparison
* ----------------------------------------------------------------------
* Comparison s is the one between the decided flags of steps s-1 and s, so
* its value holds from before the clock edge until after the decision.
{% for value in noise[0] %}
VNZ{{ loop.index }} nz{{ loop.index }} 0 dc {{ value }}
{% endfor %}
BNZ nzh 0 v = {{ noise_sum }}
ENZ CMPINP CTOPP nzh 0 1
XCMP VDD 0 CMPCLK CMPINP CTOPN OUTP OUTN RDY sar8_comp

* ----------------------------------------------------------------------
* logic
* ----------------------------------------------------------------------
XLOGIC {{ logic_ports }} sar8_logic_draft

* ----------------------------------------------------------------------
* bottom-plate drivers
* ----------------------------------------------------------------------
{% for driver in drivers %}
* {{ driver.plate }}: {{ driver.units }} units, {{ driver.reset }} at reset, from {{ driver.input }}
{% if driver.inverting %}
X{{ driver.plate }}_N {{ driver.plate }} {{ driver.input }} 0 0 sg13_lv_nmos w={{ "%.2f" % driver.wn }}u l=0.13u ng=1
X{{ driver.plate }}_P {{ driver.plate }} {{ driver.input }} VDD VDD sg13_lv_pmos w={{ "%.2f" % driver.wp }}u l=0.13u ng=1
{% else %}
X{{ driver.plate }}_N1 {{ driver.plate }}_pre {{ driver.input }} 0 0 sg13_lv_nmos w={{ "%.2f" % driver.wn_pre }}u l=0.13u ng=1
X{{ driver.plate }}_P1 {{ driver.plate }}_pre {{ driver.input }} VDD VDD sg13_lv_pmos w={{ "%.2f" % driver.wp_pre }}u l=0.13u ng=1
X{{ driver.plate }}_N {{ driver.plate }} {{ driver.plate }}_pre 0 0 sg13_lv_nmos w={{ "%.2f" % driver.wn }}u l=0.13u ng=1
X{{ driver.plate }}_P {{ driver.plate }} {{ driver.plate }}_pre VDD VDD sg13_lv_pmos w={{ "%.2f" % driver.wp }}u l=0.13u ng=1
{% endif %}
{% endfor %}

* ----------------------------------------------------------------------
* capacitor arrays, one instance a unit
* ----------------------------------------------------------------------
{% for driver in drivers %}
{% for index in range(driver.units) %}
XC{{ driver.plate }}_{{ index }} {{ driver.top }} {{ driver.plate }} cap_cmim w={{ unit_side }}u l={{ unit_side }}u
{% endfor %}
{% endfor %}
XCPDUMMY CTOPP 0 cap_cmim w={{ unit_side }}u l={{ unit_side }}u
XCNDUMMY CTOPN 0 cap_cmim w={{ unit_side }}u l={{ unit_side }}u

* ----------------------------------------------------------------------
* hold-phase start, as after a finished conversion
* ----------------------------------------------------------------------
.ic v(CTOPP)={{ common_mode }} v(CTOPN)={{ common_mode }} v(OUTP)=0 v(OUTN)={{ corner.vdd }}
{% for node, value in start_state.items() %}
.ic v(XLOGIC.{{ node }})={{ value }}
{% endfor %}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save {{ saved | join(" ") }}
let k = 0
let tdone = 0
let tnext = {{ first_rise + sample_high }} + 5n
stop when time > $&tnext
tran {{ setting.step }} {{ stop_time }} 0 {{ setting.max_step }}
{% for k in range(1, conversions + 1) %}
* conversion {{ k - 1 }} ends
delete all
stop when v(DONE) > {{ corner.vdd / 2 }}
resume
let tdone = time[length(time) - 1]
let k = k + 1
{% if k < conversions %}
{% if compressed %}
let rise = tdone + {{ after_done }}
{% else %}
let rise = {{ first_rise }} + {{ k }} * {{ period }}
{% endif %}
let start = rise - {{ edge / 2 }}
alter @VCLKS[pulse] = [ 0 {{ corner.vdd }} $&start {{ edge }} {{ edge }} {{ sample_high - edge }} 1 ]
{% if compressed %}
let change = tdone + {{ 4 * phase_edge }}
alter VRISE dc = $&rise
alter VPHASE0 dc = {{ phase + (k - 1) * phase_step }}
alter VPHASE1 dc = {{ phase + k * phase_step }}
alter VCHANGE dc = $&change
{% endif %}
{% for value in noise[k] %}
alter VNZ{{ loop.index }} dc = {{ value }}
{% endfor %}
let tnext = rise + {{ sample_high }} + 5n
delete all
stop when time > $&tnext
resume
{% endif %}
{% endfor %}
let tend = tdone + {{ after_done }}
delete all
stop when time > $&tend
resume
wrdata {{ waves }} {{ written | join(" ") }}
echo "conversions_run = $&k"
rusage all
.endc
.end
