* cgmbias start-up bench, the part that every kit shares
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
* least reference current
Vlow low 0 {0.5*iref}

* HOLD AT ZERO CURRENT UNTIL 1 US
Vhold hold 0 PWL(0 {hold} 1u {hold} 1.01u 0)
Shn NBIAS VSS hold 0 force
Shp VDD PBIAS hold 0 force
.model force sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

* with trapezoidal integration the release at steady supply read 12 % low at tt and -55 C
.options method=gear

.control
set num_threads=1
op
let iop = abs(i(vmeas))
set reference = "$&iop"
let ilow = v(low)
set least = "$&ilow"

* release at steady supply first: a tran with uic leaves uic set for the ones after it
alterparam hold = 1
reset
tran 20n 51u
meas tran i_steady find i(vmeas) at=51u
set steady = "$&i_steady"

alterparam hold = 0
alterparam full = 0
alterparam ramp = 5e-6
reset
tran 20n 50u uic
meas tran i_fast find i(vmeas) at=50u
set fast = "$&i_fast"

alterparam ramp = 10e-3
reset
tran 1u 10.05m 0 10u uic
meas tran i_slow find i(vmeas) at=10.05m
* An end with the string outside the supply is the unphysical root of res_xhigh_po, reached by a Newton
* step between two time points, not by the circuit: that ramp is run again with steps ten times as fine.
* An end outside the supply again is no operating point of the cell, so the ramp counts as not started.
meas tran supply_end find v(vdd) at=10.05m
meas tran rs_end find v(xdut.RS) at=10.05m
meas tran rx_end find v(xdut.RX) at=10.05m
let outside = rs_end lt -0.05 or rs_end gt supply_end + 0.05 or rx_end lt -0.05 or rx_end gt supply_end + 0.05
if outside
  echo slow ramp ends with RS at $&rs_end V and RX at $&rx_end V and runs again with finer steps
  tran 0.1u 10.05m 0 1u uic
  meas tran i_slow find i(vmeas) at=10.05m
  meas tran supply_end find v(vdd) at=10.05m
  meas tran rs_end find v(xdut.RS) at=10.05m
  meas tran rx_end find v(xdut.RX) at=10.05m
  let outside = rs_end lt -0.05 or rs_end gt supply_end + 0.05 or rx_end lt -0.05 or rx_end gt supply_end + 0.05
  if outside
    echo slow ramp ends with the string outside the supply also with finer steps and counts as not started
    let i_slow = 0
  end
end
set slow = "$&i_slow"

let iop = $reference
let start_ratio = 1
foreach current $fast $slow $steady
  let ratio = abs($current) / iop
  if ratio > 1
    let ratio = 1 / ratio
  end
  if ratio < start_ratio
    let start_ratio = ratio
  end
end
if iop < $least
  let start_ratio = 0
end
let op_ua = iop * 1e6
print start_ratio op_ua
.endc
