* ============================================================================
* fuse_read.ctl -- supply ramp and power-up read
* ============================================================================

* The sense latch decides within a nanosecond of its firing edge, so the
* truncation error is held tight and gear integration is used: trapezoidal
* steps rang at the latch and flipped its decision in trial runs. The step
* limit follows the ramp, and rshunt keeps the detector's weak nodes solvable
* on slow ramps.
.option method=gear trtol=1 reltol=1e-4 rshunt=1e12
.tran 10n {tramp + 50u} 0 {tramp / 3000 + 20n}

.control
set filetype=ascii
run
write fuse_read.raw v(vcc) v(trim0) v(trim1) v(xdut.fire) v(f0) v(xdut.b0) v(f1) v(xdut.b1) i(vcc)
.endc
