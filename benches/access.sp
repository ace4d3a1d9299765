* access: alternate reads of opposite words on column 15
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stim/access.inc

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.qle) v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3)
tran 50p 70n 0 70p
set wr_vecnames
set wr_singlescale
wrdata pins.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata stages.txt v(xdut.sae) v(xdut.qle) v(xdut.so0) v(xdut.so1) v(xdut.so2) v(xdut.so3)
rusage time
.endc
.end
