* timing: sequence cycles at another clock period or input timing
* The deck is copied into each probe folder beside its generated stim.inc, which also
* sets stop_time, so that one deck serves every period and offset.
.include $ROOT/benches/macro.inc
.include stim.inc

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
tran 50p $&stop_time 0 70p
set wr_vecnames
set wr_singlescale
wrdata pins.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata wl.txt v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
rusage time
.endc
.end
