CODRA at the parked code: accuracy alone
* The mismatch samples read the error at the parked code alone, so the small-signal sweeps are
* left out.
.param sweeps = 0
.include $ROOT/benches/parked.inc
.end
