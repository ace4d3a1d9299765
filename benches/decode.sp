* decode: distinct words in every row and column, read back with the selects watched
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stim/decode.inc

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.cs0) v(xdut.cs1) v(xdut.cs2) v(xdut.cs3)
tran 50p 650n 0 70p
set wr_vecnames
set wr_singlescale
wrdata pins.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata wl.txt v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
wrdata cs.txt v(xdut.cs0) v(xdut.cs1) v(xdut.cs2) v(xdut.cs3)
rusage time
.endc
.end
