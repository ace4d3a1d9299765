* checker: checkerboard written to all 64 words of louram and read back
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stim/checker.inc

.control
save v(clk) v(q0) v(q1) v(q2) v(q3)
tran 50p 1290n
set wr_vecnames
set wr_singlescale
wrdata pins.txt v(clk) v(q0) v(q1) v(q2) v(q3)
rusage time
.endc
.end
