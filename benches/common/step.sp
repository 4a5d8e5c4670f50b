* fcota step bench, the part that every kit shares
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Vin INP 0 pwl(0 {incm*vdd} 10n {incm*vdd} 10.01n {incm*vdd+10m})
Xdut VDD VSS INP OUT OUT TRIM0 TRIM1 TRIM2 fcota
CL OUT 0 {cload}

* OPERATING POINT
* Node damping and the checks of the op as in the loop bench, against the roots of the bias cell
* outside the supply. The checks read the first point of each transient, which is its own op.
.options nodedamping

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set settling_high = -1e30
set overshoot_high = -1e30

* ACCURACY
* The band is 10 uV around about 0.9 V, and the default reltol of 1e-3 accepts 0.9 mV there, so the
* tolerances are set here, after any .options line that the configuration adds.
option reltol=1e-6 vntol=1e-9

* The code is set on the trim sources, as in the loop bench, without alterparam and its reset.
let supply = @vdd[dc]
foreach code 0 1 2 3 4 5 6 7
  let trim0 = supply*($code - 2*floor($code/2))
  let trim1 = supply*(floor($code/2) - 2*floor($code/4))
  let trim2 = supply*floor($code/4)
  alter vt0 dc = $&trim0
  alter vt1 dc = $&trim1
  alter vt2 dc = $&trim2

  * STEP RESPONSE
  * The 10 mV step starts at 10 ns, and the final value is the output 4 us after it. An error that
  * entered the band at ts falls by another factor of 1000 in every further ts, so for any ts up to
  * half the window the final value is good to a thousandth of the band, and a longer ts fails the
  * run. A single pole at 15 MHz settles in 73 ns, a fiftieth of the window. The largest time step
  * of 0.5 ns is under a twentieth of that pole's time constant.

  * The run is repeated by source stepping alone while its op leaves the supply.
  foreach attempt 1 2
    if $attempt = 1
      option noopiter=0 gminsteps=1
    end
    if $attempt = 2
      option noopiter gminsteps=0
    end
    tran 0.5n 4.01u 0 0.5n
    let inside_n = v(xdut.nbias)[0] gt 0 and v(xdut.nbias)[0] lt v(vdd)[0] and v(xdut.ncas)[0] gt 0 and v(xdut.ncas)[0] lt v(vdd)[0]
    let inside_p = v(xdut.pbias)[0] gt 0 and v(xdut.pbias)[0] lt v(vdd)[0] and v(xdut.pcas)[0] gt 0 and v(xdut.pcas)[0] lt v(vdd)[0]
    let inside = inside_n and inside_p and v(xdut.xbias.rs)[0] gt 0 and v(xdut.xbias.rs)[0] lt v(vdd)[0]
    if inside
      break
    end
  end
  if not inside
    echo Error: no operating point with the bias inside the supply at code $code
  end

  * SETTLING AND OVERSHOOT
  let close = length(v(out)) - 1
  let step = v(inp)[close] - v(inp)[0]
  let final = v(out)[close]
  let moved = (final - v(out)[0])/step
  if moved < 0.95 or moved > 1.05
    echo Error: the output moved by $&moved of the input step at code $code
  end
  let band = 1e-3*step
  let error = abs(v(out) - final)
  let entry = -1
  meas tran entry when error=$&band fall=last
  if entry < 10n
    echo Error: no entry into the band at code $code
  end
  let settling = (entry - 10n)*1e9
  if settling > 2000
    echo Error: settling of $&settling ns at code $code is over half the window
  end
  let overshoot = 100*(vecmax(v(out)) - final)/step
  if overshoot < 0
    let overshoot = 0
  end
  echo "settling_ns_code$code = $&settling"
  echo "overshoot_pct_code$code = $&overshoot"

  if settling > $settling_high
    set settling_high = "$&settling"
  end
  if overshoot > $overshoot_high
    set overshoot_high = "$&overshoot"
  end
  * WAVEFORM
  * Both columns are written as the move from the first point, in mV, because wrdata keeps six
  * digits and the band is a thousandth of the step.
  let input_mv = (v(inp) - v(inp)[0])*1e3
  let output_mv = (v(out) - v(out)[0])*1e3
  set file = step_$code
  wrdata $file input_mv output_mv
  destroy all
end

* WORST OVER THE CODES
let settling_ns = $settling_high
let overshoot_pct = $overshoot_high
print settling_ns overshoot_pct
.endc
