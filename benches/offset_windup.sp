* offset_windup: alternating staircase of the MDAC for an OTA with an input offset

* Three warm-ups (0, +0.2 V, -0.2 V), then +-0.39, +-0.335 and +-0.285 V with the sign
* alternating, each at the code of an ideal flash. Run on a copy with tests/cases/ota_offset_4mv.patch
* (make offset-windup): the offset must give the same residue error at every point, not one that
* grows with the swing of the conversion before.
.csparam nwarm=3
.csparam partc={part}
.include $ROOT/benches/offset_windup_forced.inc

.include $ROOT/benches/mdac_harness.sp
.end
