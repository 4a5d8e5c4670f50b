fcota input-referred noise of the unity-gain buffer at trim code 3, 1 Hz to 1 GHz, on SG13G2
.param vdd=1.2
.param cload=2p
* the code that the trim chooses at tt (doc/cgmbias_sg13g2.rst)
.param code=3
.param incm=0.5

* every node that a device sets starts at the design's own operating point, written by the build
.include $ROOT/build/ihp-sg13g2/fcota/fcota_nodeset.spice

.include $ROOT/benches/common/long/noise.sp
.end
