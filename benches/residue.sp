* residue: MDAC residue at the code transitions, the flash's decision forced

* Each of the 14 thresholds (2k - 15) vref / 16 is converted once with each of its two codes, L = k
* (residue -vref/2) in parts 1 and 2 and L = k - 1 (+vref/2) in parts 3 and 4, and each part adds one
* point at the redundancy's edge (residue +-vref): +0.4 V at L = 14, -0.4 V at L = 0, +50 mV and
* -50 mV at L = 7. Each part goes from the far end inwards with the input's sign alternating, after
* one warm-up at the opposite of its first point; part 0 runs all 32.
.csparam nwarm=1
.csparam partc={part}
.include $ROOT/benches/residue_forced.inc

.include $ROOT/benches/mdac_harness.sp
.end
