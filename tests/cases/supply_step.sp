* supply measurement: 100 uA, and 200 uA more from 40 ns, window 20 to 60 ns
VDDM vdd 0 1.2
R1 vdd 0 12k
ILOAD vdd 0 pwl(0 0 40n 0 40.01n 200u 100n 200u)
.control
set num_threads=1
tran 10n 100n
set wr_vecnames
set wr_singlescale
wrdata supply.txt i(vddm)
echo "window 20e-9 60e-9" > supply_window.txt
echo "cycles 20e-9 write read" >> supply_window.txt
.endc
.end
