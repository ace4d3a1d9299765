* standby: louram leakage with CLK low, wordlines low and precharge on
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stim/standby.inc

.control
save i(vddm)
* Steps of at most 50 ps: at ff and -40 C a kit buffer stopped the run with a time
* step too small at 100 ps.
tran 100p 100n 0 50p
set wr_vecnames
set wr_singlescale
wrdata supply.txt i(vddm)
* second half, once the bench's start-up has died away
echo "window 50e-9 100e-9" > supply_window.txt
rusage time
.endc
.end
