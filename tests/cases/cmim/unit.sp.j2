* cap_cmim capacitance from the AC current of one plate
.lib cornerCAP.lib cap_{{ cap }}
.temp {{ temp }}
.options num_threads=1

VS a 0 dc 0 ac 1
X1 a 0 cap_cmim w={{ w }}u l={{ l }}u

.control
ac lin 1 {{ freq }} {{ freq }}
let capacitance = mag(i(VS)) / (2 * pi * {{ freq }})
print capacitance
.endc
.end
