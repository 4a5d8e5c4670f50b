* cgmbias bias bench, the part that every kit shares
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Xdut VDD VSS TRIM0 TRIM1 TRIM2 NBIAS PBIAS NCAS PCAS cgmbias

* REPLICA DRIVE
* drain held at NBIAS, gate 1 mV above and then below it
* Each sweep runs up and down in temperature. On SKY130 the body of res_xhigh_po is an expression
* whose resistance turns negative past about 7 V, and a sweep can step into that unphysical root at a
* single point. The post script takes at each temperature a sweep whose nodes stay inside the
* supply, and fails the run where neither does.
Edrain drain 0 NBIAS 0 1
Egate gate 0 NBIAS 0 1
Vstep gstep gate 1m
* Node damping limits each Newton step to 10 V. The tighter reltol is a margin for the 1 mV steps.
.options reltol=1e-5 nodedamping

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
  alter vstep dc = 1m
  dc temp -55 125 5
  set file = plus_up_$code
  wrdata $file -i(edrain) v(xdut.RS) v(xdut.RX) v(NBIAS) v(PBIAS)
  dc temp 125 -55 -5
  set file = plus_down_$code
  wrdata $file -i(edrain) v(xdut.RS) v(xdut.RX) v(NBIAS) v(PBIAS)
  alter vstep dc = -1m
  dc temp -55 125 5
  set file = minus_up_$code
  wrdata $file -i(edrain) v(xdut.RS) v(xdut.RX) v(NBIAS) v(PBIAS)
  dc temp 125 -55 -5
  set file = minus_down_$code
  wrdata $file -i(edrain) v(xdut.RS) v(xdut.RX) v(NBIAS) v(PBIAS)
end
.endc
