* agree: the MDAC at the forced threshold points, after the static points

* Each part converts four static points, +-0.19 V and +-0.21 V at D = +-4 (residues near +-80 mV,
* 15 mV and more from any threshold), then the seven threshold points of the residue deck's part:
* vin on each threshold at the code of that part. The static points give the model an offset and a
* gain error of each sign of D from the same record, so no part waits for another's run.
.csparam nwarm=1
.csparam partc={part}
.include $ROOT/benches/agree_forced.inc

.include $ROOT/benches/mdac_harness.sp
.end
