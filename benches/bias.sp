cgmbias bias gm of a replica over temperature, every trim code
.param vdd=1.8

* Every node of the cell that a device sets starts at the design's own operating point, written by the
* build; with the four outputs alone the first .op of a sweep fell back on gmin stepping, and on the
* schematic it could overflow the resistor model.
.include $ROOT/build/cgmbias/cgmbias_nodeset.spice

.include $ROOT/benches/common/bias.sp

* REPLICA
* One copy of M1, drain held at NBIAS, gate 1 mV above and then below it. Two copies would add
* their mismatch to the step.
* The replica comes after the cell. ngspice draws the mismatch of each instance in deck order, so a
* device placed ahead of Xdut hands every device of the cell another draw of the same seed.
XR drain gstep VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
.end
