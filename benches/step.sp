fcota small-signal step of the unity-gain buffer, every trim code
.param vdd=1.8
.param cload=2p
.param incm=0.5

* every node that a device sets starts at the design's own operating point, written by the build
.include $ROOT/build/fcota/fcota_nodeset.spice

.include $ROOT/benches/common/step.sp
.end
