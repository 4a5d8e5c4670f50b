fcota input offset of the unity-gain buffer at trim code 7
.param vdd=1.8
.param cload=2p
.param code=7
.param incm=0.5

* every node that a device sets starts at the design's own operating point, written by the build
.include $ROOT/build/fcota/fcota_nodeset.spice

.include $ROOT/benches/common/offset.sp
.end
