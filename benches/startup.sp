cgmbias start-up from the zero-current state, three ways
* A release at steady supply after the core was held at zero current, and a 5 us and a 10 ms supply
* ramp from every node at 0 V. Each replica current is compared with an operating point held at the
* design point by .nodeset, as the smaller of the two ratios, so a current far above the operating
* point fails as well. start_ratio is the lowest of the three, and 0 when the reference current is
* under half the design current iref (the replica at tt and 27 C).
.param vdd=1.8
.param iref=5.5e-6

.nodeset v(NBIAS)=0.7 v(PBIAS)={vdd-1.25} v(NCAS)=0.88 v(PCAS)={vdd-1.4}
.include $ROOT/benches/common/startup.sp

* REPLICA OF M1
* The replica comes after the cell. ngspice draws the mismatch of each instance in deck order, so a
* device placed ahead of Xdut hands every device of the cell another draw of the same seed.
XR drain NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
.end
