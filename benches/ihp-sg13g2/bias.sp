cgmbias bias gm of a replica over temperature, every trim code, on SG13G2
.param vdd=1.2

* Every node of the cell that a device sets starts at the design's own operating point, written by the
* build; with the four outputs alone the first .op of a sweep fell back on gmin stepping, and on the
* schematic it could overflow the resistor model.
.include $ROOT/build/ihp-sg13g2/cgmbias/cgmbias_nodeset.spice

.include $ROOT/benches/common/bias.sp

* REPLICA
* One copy of M1, drain held at NBIAS, gate 1 mV above and then below it. Two copies would add
* their mismatch to the step.
* The replica comes after the cell. ngspice draws the mismatch of each instance in deck order, so a
* device placed ahead of Xdut hands every device of the cell another draw of the same seed.
XR drain gstep VSS VSS sg13_lv_nmos w=4u l=1u ng=1
.end
