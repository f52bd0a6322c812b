* comp_noise: thresholds and decision instant of sar8_comp
* ----------------------------------------------------------------------
* instant.sp  noiseless thresholds and decision instant
* ----------------------------------------------------------------------
.include {{ header }}
.include {{ netlist }}
.param state=1
.options klu

* supplies and clock
VDD   VDD  0  {vdd}
VSS   VSS  0  0
VCLK  CLK  0  pulse(0 {vdd} {{ delay }} {{ rise }} {{ rise }} 10n 20n)

* inputs
VINP  INP  0  {{ vcm }}
VINN  INN  0  {{ vcm }}

XDUT  VDD VSS CLK INP INN OUTP OUTN RDY  sar8_comp

* decided once RDY is high and the SR latch has settled
BSET  settled  0  V = min(v(RDY), abs(v(OUTP) - v(OUTN)))

* previous decision held by the SR latch
.ic v(OUTP)={vdd*state} v(OUTN)={vdd*(1-state)}

.control
set num_threads=1
set noinit
{% for state in (0, 1) %}

* ---------------------------------------------------------------------
* threshold after a decision of {{ state }}
* ---------------------------------------------------------------------
alterparam state={{ state }}
reset
stop when v(settled) > {{ settled }}
setplot const
let lo = -{{ span }}
let hi = {{ span }}
let side = 0
while side < 2
  let x = lo
  if side > 0
    let x = hi
  end
  let vp = {{ vcm }} + x / 2
  let vn = {{ vcm }} - x / 2
  alter VINP dc = $&vp
  alter VINN dc = $&vn
  tran {{ step }} {{ stop }}
  let last = length(time) - 1
  let out = v(OUTP)[last]
  set outp = "$&out"
  destroy all
  setplot const
  echo bracket {{ state }} $&side $outp
  let side = side + 1
end
let round = 0
while round < {{ rounds }}
  let x = (lo + hi) / 2
  let vp = {{ vcm }} + x / 2
  let vn = {{ vcm }} - x / 2
  alter VINP dc = $&vp
  alter VINN dc = $&vn
  tran {{ step }} {{ stop }}
  let last = length(time) - 1
  let out = v(OUTP)[last]
  set outp = "$&out"
  destroy all
  setplot const
  let out = $outp
  if out > {{ half }}
    let hi = x
  else
    let lo = x
  end
  let round = round + 1
end
echo threshold {{ state }} $&lo $&hi
{% endfor %}

* ---------------------------------------------------------------------
* decision instant just above the last threshold
* ---------------------------------------------------------------------
let x = hi + {{ nudge }}
let vp = {{ vcm }} + x / 2
let vn = {{ vcm }} - x / 2
alter VINP dc = $&vp
alter VINN dc = $&vn
tran {{ fine }} {{ stop }}
wrdata {{ waveform }} v(CLK) v(xdut.tail) v(xdut.dp) v(xdut.dn) v(xdut.rn) v(xdut.rp) v(RDY) v(settled)
.endc
.end
