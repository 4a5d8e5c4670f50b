cgmbias start-up from the zero-current state, three ways on SG13G2
* A release at steady supply after the core was held at zero current, and a 5 us and a 10 ms supply
* ramp from every node at 0 V. Each replica current is compared with an operating point held at the
* design point by .nodeset, as the smaller of the two ratios, so a current far above the operating
* point fails as well. start_ratio is the lowest of the three, and 0 when the reference current is
* under half the design current iref (the replica at tt and 27 C).
.param vdd=1.2
.param iref=9.5e-6

* the reference .op starts at the design's own operating point, written by the build
.include $ROOT/build/ihp-sg13g2/cgmbias/cgmbias_nodeset.spice
.include $ROOT/benches/common/startup.sp

* REPLICA OF M1
* The replica comes after the cell. ngspice draws the mismatch of each instance in deck order, so a
* device placed ahead of Xdut hands every device of the cell another draw of the same seed.
XR drain NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
.end
