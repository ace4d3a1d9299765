* sequence: reads after writes, idle cycles and row changes, with the inputs moving at the hold limit
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stim/sequence.inc

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
tran 50p 360n 0 70p
set wr_vecnames
set wr_singlescale
wrdata pins.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata wl.txt v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
rusage time
.endc
.end
