fcota loop gain of the unity-gain buffer by a Tian probe, every trim code, 100 points a decade, on SG13G2
.param vdd=1.2
.param cload=2p
.param incm=0.5

* every node that a device sets starts at the design's own operating point, written by the build
.include $ROOT/build/ihp-sg13g2/fcota/fcota_nodeset.spice

.include $ROOT/benches/common/long/loop.sp
.end
