* fcota offset bench, the part that every kit shares
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vt0 TRIM0 0 {b0*vdd}
Vt1 TRIM1 0 {b1*vdd}
Vt2 TRIM2 0 {b2*vdd}
Vin INP 0 {incm*vdd}
Xdut VDD VSS INP OUT OUT TRIM0 TRIM1 TRIM2 fcota
CL OUT 0 {cload}

* OPERATING POINT
* Node damping and the checks of the op as in the loop bench, against the roots of the bias cell
* outside the supply.
.options nodedamping

.control
set num_threads=1

* The op is repeated by source stepping alone while its bias leaves the supply.
foreach attempt 1 2
  if $attempt = 2
    option noopiter gminsteps=0
  end
  op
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

let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc
