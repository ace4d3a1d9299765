* power: louram supply current at 100 MHz, alternating write and read
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stim/power.inc

.control
save v(clk) i(vddm)
tran 50p 130n 0 70p
set wr_vecnames
set wr_singlescale
wrdata supply.txt i(vddm)
* cycles 2 to 11, after the first write and read have settled the array
echo "window 30e-9 130e-9" > supply_window.txt
* the stimulus writes on the even cycles and reads on the odd ones
echo "cycles 10e-9 write read" >> supply_window.txt
rusage time
.endc
.end
