* fcota long loop bench, the part that every kit shares
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Vin INP 0 {incm*vdd}
Xdut VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2 fcota
CL OUT 0 {cload}

* TIAN PROBE IN THE FEEDBACK WIRE
* The voltage run drives Vprobe, the current run Iprobe. With x = v(INN) and i = i(Vprobe), 1 for the
* voltage run and 2 for the current run, the return ratio is T = D/(1-D) with
* D = 2*(i1*x2 - x1*i2) + x1 + i2, after M. Tian et al., "Striving for Small-Signal Stability", IEEE
* Circuits and Devices Magazine 17(1), 2001, in the form of F. Wiedmann, "Loop Gain Simulation".
* The paper calls -T the loop gain. T here is positive at DC for negative feedback, so the phase
* margin is 180 degrees plus its phase.
Vprobe INN OUT dc 0 ac 0
Iprobe 0 INN dc 0 ac 0

* OPERATING POINT
* The nodeset of the kit's deck gives every node that a device sets its value at tt, so that Newton
* converges from it without gmin stepping at every corner and temperature. The bias cell has roots with its resistor string several volts outside the supply. Undamped
* Newton steps from the nodeset reach them at some codes and temperatures, and can overflow the
* resistor model on the way, which ngspice prints as an error; node damping limits a step to 10 V.
* One such root keeps the four bias outputs inside the supply, so the checks include RS, the top
* of Rb. keepopinfo keeps the op that each ac run solves for itself: a separate op with the same
* options does not always reach the same root.
.options nodedamping keepopinfo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set gain_low = 1e30
set unity_low = 1e30
set margin_low = 1e30
set supply_high = -1e30

* The code is set on the trim sources, not by alterparam, because the reset that alterparam needs
* loads the models again.
let supply = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7
  let trim0 = supply*($code - 2*floor($code/2))
  let trim1 = supply*(floor($code/2) - 2*floor($code/4))
  let trim2 = supply*floor($code/4)
  alter vt0 dc = $&trim0
  alter vt1 dc = $&trim1
  alter vt2 dc = $&trim2

  * TWO INJECTIONS
  * Both runs are repeated by source stepping alone while the op of either leaves the supply.
  foreach attempt 1 2
    if $attempt = 1
      option noopiter=0 gminsteps=1
    end
    if $attempt = 2
      option noopiter gminsteps=0
    end
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 100 1 1e10
    set voltage_run = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 100 1 1e10
    set current_run = $curplot

    set held = 1
    foreach run $voltage_run $current_run
      setplot $run
      setplot previous
      let inside_n = v(xdut.nbias) gt 0 and v(xdut.nbias) lt v(vdd) and v(xdut.ncas) gt 0 and v(xdut.ncas) lt v(vdd)
      let inside_p = v(xdut.pbias) gt 0 and v(xdut.pbias) lt v(vdd) and v(xdut.pcas) gt 0 and v(xdut.pcas) lt v(vdd)
      let inside = inside_n and inside_p and v(xdut.xbias.rs) gt 0 and v(xdut.xbias.rs) lt v(vdd)
      if not inside
        set held = 0
      end
    end
    if $held = 1
      break
    end
  end
  if $held = 0
    echo Error: no operating point with the bias inside the supply at code $code
  end
  let supply_ua = -i(vdd)*1e6
  if supply_ua > $supply_high
    set supply_high = "$&supply_ua"
  end

  * LOOP GAIN
  setplot $current_run
  let d = 2*({$voltage_run}.i(vprobe)*v(inn) - {$voltage_run}.v(inn)*i(vprobe)) + {$voltage_run}.v(inn) + i(vprobe)
  let loop_gain = d/(1 - d)
  let loop_db = db(loop_gain)
  let loop_deg = 180/pi*cph(loop_gain)
  set file = bode_$code
  wrdata $file loop_db loop_deg

  * A code whose loop gain never reaches unity keeps these values, and signoff voids the run,
  * since later lines use the failed measures.
  let gain_db = 0
  let unity_hz = 0
  let unity_deg = -180
  meas ac gain_db find loop_db at=10
  meas ac unity_hz when loop_db=0
  meas ac unity_deg find loop_deg when loop_db=0
  let margin_deg = 180 + unity_deg

  if gain_db < $gain_low
    set gain_low = "$&gain_db"
  end
  if unity_hz < $unity_low
    set unity_low = "$&unity_hz"
  end
  if margin_deg < $margin_low
    set margin_low = "$&margin_deg"
  end
end

* WORST OVER THE CODES
let dc_gain_db = $gain_low
let ugf_mhz = $unity_low/1e6
let pm_deg = $margin_low
let idd_ua = $supply_high
print dc_gain_db ugf_mhz pm_deg idd_ua
.endc
