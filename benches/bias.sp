cgmbias bias gm of a replica over temperature, every trim code
* Two replicas of M1 with their drains held at NBIAS and their gates 1 mV above and below it.
.param vdd=1.8
.param code=0
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vt0 TRIM0 0 {b0*vdd}
Vt1 TRIM1 0 {b1*vdd}
Vt2 TRIM2 0 {b2*vdd}
Xdut VDD VSS TRIM0 TRIM1 TRIM2 NBIAS PBIAS NCAS PCAS cgmbias

* REPLICA
Edup dup 0 NBIAS 0 1
Edun dun 0 NBIAS 0 1
Egup gup 0 NBIAS 0 1
Vgup gup gupx 1m
Egun gun 0 NBIAS 0 1
Vgun gunx gun 1m
XRUP dup gupx VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=2
XRUN dun gunx VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=2
.nodeset v(NBIAS)=0.6 v(PBIAS)=1.0

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  dc temp -55 125 5
  let gm = abs(i(edup) - i(edun)) / 2m
  let spread = (vecmax(gm) - vecmin(gm)) / (vecmax(gm) + vecmin(gm)) * 200
  echo "$code $&spread" >> spreads.txt
  set curve = gm_code_$code
  wrdata $curve gm
end
.endc
.end
