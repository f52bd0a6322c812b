* bridge DAC 4+4 with a unit bridge, operating point of each bottom-plate step

.param unit=100f
.param sc3=0 sc2=0 sc1=0 sc0=0 sf3=0 sf2=0 sf1=0 sf0=0

* coarse array on Y
VC3 bc3 0 dc {sc3}
VC2 bc2 0 dc {sc2}
VC1 bc1 0 dc {sc1}
VC0 bc0 0 dc {sc0}
CC3 y bc3 {8*unit}
CC2 y bc2 {4*unit}
CC1 y bc1 {2*unit}
CC0 y bc0 {unit}

* fine array on X
VF3 bf3 0 dc {sf3}
VF2 bf2 0 dc {sf2}
VF1 bf1 0 dc {sf1}
VF0 bf0 0 dc {sf0}
CF3 x bf3 {8*unit}
CF2 x bf2 {4*unit}
CF1 x bf1 {2*unit}
CF0 x bf0 {unit}

* bridge
CB x y {unit}

* X and Y have no DC path, so the operating point comes from ngspice's
* transient fallback; gmin leaks charge during it and is set far below the
* capacitor currents
.option gmin=1e-18

.control
set numdgt=15
* a repeated op finds the matrix already ordered and skips the fallback, so
* the circuit is reset before every step
foreach plate sc3 sc2 sc1 sc0 sf3 sf2 sf1 sf0
  alterparam $plate=1
  reset
  op
  echo step $plate
  print v(y)
  alterparam $plate=0
end
.endc

.end
