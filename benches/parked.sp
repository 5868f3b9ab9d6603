CODRA at the parked code: accuracy, loop gain and supply rejection
.param sweeps = 1
.include $ROOT/benches/parked.inc
.end
