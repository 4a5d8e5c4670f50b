fcota DC loop gain of the unity-gain buffer from -55 to 125 C in 5 C steps, every trim code, on SG13G2
.param vdd=1.2
.param cload=2p
.param incm=0.5

* every node that a device sets starts at the design's own operating point, written by the build
.include $ROOT/build/ihp-sg13g2/fcota/fcota_nodeset.spice

.include $ROOT/benches/common/long/tempco.sp
.end
