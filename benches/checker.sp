* checker: checkerboard written to all 64 words of louram and read back
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stim/checker.inc

.control
save v(clk) v(q0) v(q1) v(q2) v(q3)
save v(xdut.sae) v(xdut.xbit3.dl) v(xdut.xbit3.dlb)
tran 50p 1290n 0 70p
set wr_vecnames
set wr_singlescale
wrdata pins.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata split.txt v(xdut.sae) v(xdut.xbit3.dl) v(xdut.xbit3.dlb)
rusage time
.endc
.end
