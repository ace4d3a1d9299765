* sense read: data-line split at SAE on column 15 of the whole macro, and the output
* latch's margin: QLE opening after SO has resolved
* signoff's netlist comes before macro.inc: ngspice keeps the first definition of a
* subcircuit, so the blocks that signoff supplies replace the project's copies.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/macro.inc

* Direct Newton never converges on the macro's first operating point, so ngspice
* goes straight to gmin stepping, in steps of up to 100 (460 iterations on average
* over 30 samples at ss, against 550 with the default 10). autostop ends the run once
* QLE has crossed VDD/2, the netlist's one measure; 4 ns is only a bound.
.option noopiter gminfactor=100 autostop
.meas tran qle_rise when v(xdut.qle)='vdd/2' rise=1

* Row 15, column 15 holds a 1 from the start, and the rising edge at 0.15 ns reads
* address 63, so DL stays high and DLB falls. The operating point is the precharged
* idle state, so no idle cycle is simulated ahead of the edge.
VIN_CLK in_clk 0 PWL(0 0 0.1n 0 0.2n {vdd})
VIN_CEN in_cen 0 0
VIN_WEN in_wen 0 {vdd}
VIN_A0 in_a0 0 {vdd}
VIN_A1 in_a1 0 {vdd}
VIN_A2 in_a2 0 {vdd}
VIN_A3 in_a3 0 {vdd}
VIN_A4 in_a4 0 {vdd}
VIN_A5 in_a5 0 {vdd}
VIN_D0 in_d0 0 0
VIN_D1 in_d1 0 0
VIN_D2 in_d2 0 0
VIN_D3 in_d3 0 0
* Each cell is named as in the schematic and as in the drawn slice. ngspice skips an
* .ic on a missing node only when its value is a plain number, so Q starts at 1 V and
* the cell pulls it to VDD before the wordline opens. A preset that did not take
* gives a split that is not positive, which measure/sense.py refuses.
.ic v(xdut.xbit3.xslice.xcol.xc15.q)=1 v(xdut.xbit3.xslice.xcol.xc15.qb)=0
.ic v(xdut.xbit3.xslice.xcol_xc15_q)=1 v(xdut.xbit3.xslice.xcol_xc15_qb)=0

* The other 15 cells of column 15 hold a 0. Left free at their balance point, they
* push both bitlines up as they settle and the split read 19 % high at tt. The other
* 240 cells stay free: setting them too changes the split by 1 to 2 % and makes a
* sample three times slower.
.ic v(xdut.xbit3.xslice.xcol.xc0.q)=0 v(xdut.xbit3.xslice.xcol_xc0_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc1.q)=0 v(xdut.xbit3.xslice.xcol_xc1_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc2.q)=0 v(xdut.xbit3.xslice.xcol_xc2_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc3.q)=0 v(xdut.xbit3.xslice.xcol_xc3_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc4.q)=0 v(xdut.xbit3.xslice.xcol_xc4_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc5.q)=0 v(xdut.xbit3.xslice.xcol_xc5_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc6.q)=0 v(xdut.xbit3.xslice.xcol_xc6_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc7.q)=0 v(xdut.xbit3.xslice.xcol_xc7_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc8.q)=0 v(xdut.xbit3.xslice.xcol_xc8_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc9.q)=0 v(xdut.xbit3.xslice.xcol_xc9_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc10.q)=0 v(xdut.xbit3.xslice.xcol_xc10_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc11.q)=0 v(xdut.xbit3.xslice.xcol_xc11_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc12.q)=0 v(xdut.xbit3.xslice.xcol_xc12_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc13.q)=0 v(xdut.xbit3.xslice.xcol_xc13_q)=0
.ic v(xdut.xbit3.xslice.xcol.xc14.q)=0 v(xdut.xbit3.xslice.xcol_xc14_q)=0

.control
save v(vdd) v(xdut.sae) v(xdut.xbit3.dl) v(xdut.xbit3.dlb) v(xdut.xbit3.bl3) v(xdut.xbit3.blb3)
+ v(xdut.so3) v(xdut.qle)
tran 50p 4n 0 50p

* SPLIT AT SAE
* The run ends one time step after the crossing, so it is in the data.
let half = v(vdd)[0] / 2
let t_sae = -1
meas tran t_sae when v(xdut.sae)=$&half rise=1
if t_sae < 0.1n
  echo "sense read: SAE never rose after the clock edge"
  quit 1
end
meas tran dl_sae find v(xdut.xbit3.dl) at=$&t_sae
meas tran dlb_sae find v(xdut.xbit3.dlb) at=$&t_sae
meas tran bl_sae find v(xdut.xbit3.bl3) at=$&t_sae
meas tran blb_sae find v(xdut.xbit3.blb3) at=$&t_sae
let split_mv = 1000 * (dl_sae - dlb_sae)
let bl_split_mv = 1000 * (bl_sae - blb_sae)
echo split_mv = $&split_mv
echo bl_split_mv = $&bl_split_mv

* QLE MARGIN
* SO idles low and rises for the stored 1. QLE must open at least 50 ps after SO
* crosses VDD/2, or a 1 read where Q holds a 1 could pull Q low. Both crossings must
* come after SAE's; the run ends one time step after QLE's.
let t_so = -1
let t_qle = -1
meas tran t_so when v(xdut.so3)=$&half rise=1
meas tran t_qle when v(xdut.qle)=$&half rise=1
if t_so < t_sae
  echo "sense read: SO never rose after SAE"
  quit 1
end
if t_qle < t_sae
  echo "sense read: QLE never rose after SAE"
  quit 1
end
let qle_margin_ns = 1e9 * (t_qle - t_so)
echo qle_margin_ns = $&qle_margin_ns
rusage time
* Without it, batch mode goes on to the netlist's measure and runs again.
quit 0
.endc
.end
