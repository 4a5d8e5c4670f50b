* fcota long tempco bench, the part that every kit shares
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Vin INP 0 {incm*vdd}
Xdut VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2 fcota
CL OUT 0 {cload}

* TIAN PROBE IN THE FEEDBACK WIRE
* The probe and T = D/(1-D) of the loop bench. Both injections are exact at any one frequency, so
* each run is a single point at 10 Hz.
Vprobe INN OUT dc 0 ac 0
Iprobe 0 INN dc 0 ac 0

* OPERATING POINT
* Node damping, keepopinfo and the checks of the op as in the loop bench, against the roots of the
* bias cell outside the supply.
.options nodedamping keepopinfo

.control
set num_threads=1
set variation_high = -1e30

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
  set gain_low = 1e30
  set gain_high = -1e30

  * The loop variable must not be called temp: ngspice then sets the option temp from a string
  * and prints an error.
  foreach degrees -55 -50 -45 -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
    option temp=$degrees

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
      ac lin 1 10 10
      set voltage_run = $curplot
      alter vprobe acmag = 0
      alter iprobe acmag = 1
      ac lin 1 10 10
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
      echo Error: no operating point with the bias inside the supply at code $code and $degrees C
    end

    * DC LOOP GAIN
    setplot $current_run
    let d = 2*({$voltage_run}.i(vprobe)*v(inn) - {$voltage_run}.v(inn)*i(vprobe)) + {$voltage_run}.v(inn) + i(vprobe)
    let gain_db = db(d/(1 - d))
    echo code $code at $degrees C: $&gain_db dB
    if gain_db < $gain_low
      set gain_low = "$&gain_db"
    end
    if gain_db > $gain_high
      set gain_high = "$&gain_db"
    end

    * The plots are destroyed once the gain is read. Each ac run keeps the op of the extracted netlist
    * in its plot, and the 592 runs of this deck otherwise take over 10 GB and slow every step.
    destroy all
  end

  let variation_db = $gain_high - $gain_low
  echo code $code: DC loop gain from $gain_low to $gain_high dB
  if variation_db > $variation_high
    set variation_high = "$&variation_db"
  end
end

* WORST OVER THE CODES
let gain_var_db = $variation_high
print gain_var_db
.endc
