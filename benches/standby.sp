* standby: louram leakage with CLK low, wordlines low and precharge on
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stim/standby.inc

.control
save i(vddm)
tran 100p 100n
set wr_vecnames
set wr_singlescale
wrdata supply.txt i(vddm)
* second half, once the bench's start-up has died away
echo "window 50e-9 100e-9" > supply_window.txt
rusage time
.endc
.end
