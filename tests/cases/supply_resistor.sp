* supply measurement: 12 kohm across 1.2 V
VDDM vdd 0 1.2
R1 vdd 0 12k
.control
set num_threads=1
tran 1n 100n
set wr_vecnames
set wr_singlescale
wrdata supply.txt i(vddm)
echo "window 10e-9 90e-9" > supply_window.txt
echo "cycles 10e-9 write read" >> supply_window.txt
.endc
.end
