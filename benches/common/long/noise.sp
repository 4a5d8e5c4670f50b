* fcota long noise bench, the part that every kit shares
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vt0 TRIM0 0 {b0*vdd}
Vt1 TRIM1 0 {b1*vdd}
Vt2 TRIM2 0 {b2*vdd}
Vin INP 0 dc {incm*vdd} ac 1
Xdut VDD VSS INP OUT OUT TRIM0 TRIM1 TRIM2 fcota
CL OUT 0 {cload}

* OPERATING POINT
* Node damping, keepopinfo and the checks of the op as in the loop bench, against the roots of the
* bias cell outside the supply. The noise run keeps its op in the plot before its spectrum.
.options nodedamping keepopinfo
* ngspice runs no .noise with KLU, so this deck takes Sparse whatever the configuration asks for.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE
* The run is repeated by source stepping alone while its op leaves the supply.
foreach attempt 1 2
  if $attempt = 2
    option noopiter gminsteps=0
  end
  noise v(out) vin dec 50 1 1e9
  set integrated = $curplot
  setplot previous
  set spectrum = $curplot
  setplot previous
  let inside_n = v(xdut.nbias) gt 0 and v(xdut.nbias) lt v(vdd) and v(xdut.ncas) gt 0 and v(xdut.ncas) lt v(vdd)
  let inside_p = v(xdut.pbias) gt 0 and v(xdut.pbias) lt v(vdd) and v(xdut.pcas) gt 0 and v(xdut.pcas) lt v(vdd)
  let inside = inside_n and inside_p and v(xdut.xbias.rs) gt 0 and v(xdut.xbias.rs) lt v(vdd)
  if inside
    break
  end
end
if not inside
  echo Error: no operating point with the bias inside the supply
end

* OUTPUT NOISE FROM 1 HZ TO 1 GHZ
setplot $integrated
let vn_out_uv = onoise_total*1e6
print vn_out_uv

* DENSITY AT 1 KHZ AND SPECTRUM
* ngspice measures no noise plot, so the point at exactly 1 kHz is picked from the sweep.
setplot $spectrum
let at_1k = abs(frequency/1e3 - 1) lt 1e-6
let vn_1k_nv = vecmax(inoise_spectrum*at_1k)*1e9
print vn_1k_nv
let input_nv = inoise_spectrum*1e9
let output_nv = onoise_spectrum*1e9
wrdata noise_spectrum input_nv output_nv
.endc
