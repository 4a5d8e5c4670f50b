cgmbias start-up from the zero-current state, three ways
* A 5 us supply ramp and a 10 ms ramp, both from every node at 0 V, and a release at steady supply
* after the core was held at zero current. Each is compared with an operating point held at the
* design point by .nodeset. start_ratio is the lowest of the three, and 0 when the reference current
* is under half the design current.
.param vdd=1.8
.param full=1
.param ramp=5e-6
.param hold=0

Vdd VDD 0 PWL(0 {full*vdd} {ramp} {vdd})
Vss VSS 0 0
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Xdut VDD VSS TRIM0 TRIM1 TRIM2 NBIAS PBIAS NCAS PCAS cgmbias

* REPLICA OF M1
Vmeas VDD drain 0
XR drain NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=2

* HOLD AT ZERO CURRENT UNTIL 1 US
Vhold hold 0 PWL(0 {hold} 1u {hold} 1.01u 0)
Shn NBIAS VSS hold 0 force
Shp VDD PBIAS hold 0 force
.model force sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

.nodeset v(NBIAS)=0.6 v(PBIAS)=1.0

.control
set num_threads=1
op
let iop = abs(i(vmeas))
set reference = "$&iop"

alterparam full = 0
alterparam ramp = 5e-6
reset
tran 20n 50u uic
meas tran i_fast find i(vmeas) at=50u
set fast = "$&i_fast"

alterparam ramp = 10e-3
reset
tran 1u 10.05m uic
meas tran i_slow find i(vmeas) at=10.05m
set slow = "$&i_slow"

alterparam full = 1
alterparam hold = 1
reset
tran 20n 51u
meas tran i_steady find i(vmeas) at=51u
set steady = "$&i_steady"

let iop = $reference
let lowest = abs($fast)
if abs($slow) < lowest
  let lowest = abs($slow)
end
if abs($steady) < lowest
  let lowest = abs($steady)
end
let start_ratio = lowest / iop
if iop < 0.5 * 8e-6
  let start_ratio = 0
end
let op_ua = iop * 1e6
print start_ratio op_ua
.endc
.end
