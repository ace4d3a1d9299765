* waveform: the access bench's reads of column 15, with the read path's inner nodes
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stim/access.inc

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.wl0) v(xdut.wl15) v(xdut.sae) v(xdut.qle) v(xdut.xbit3.dl) v(xdut.xbit3.dlb)
tran 50p 70n 0 70p
set wr_vecnames
set wr_singlescale
wrdata pins.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata read.txt v(clk) v(xdut.wl0) v(xdut.wl15) v(xdut.sae) v(xdut.qle) v(xdut.xbit3.dl) v(xdut.xbit3.dlb) v(q3)
rusage time
.endc
.end
