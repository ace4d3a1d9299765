* model macro: CLK to Q of one read of address 63 on the whole macro
* signoff's netlist comes before macro.inc: ngspice keeps the first definition of a
* subcircuit, so the blocks that signoff supplies replace the project's copies.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/macro.inc

* The same read as benches/model_chain.sp: the rising edge at 0.15 ns reads address
* 63 from the precharged idle state.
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

* STORED DATA
* Row 15 of column 3 in every group holds a 1 and the rest of that column a 0, and
* the output latches start at 0. Names as in the schematic and in the drawn slice.
.ic v(xdut.xbit0.xslice.xcol.xc15.q)=1 v(xdut.xbit0.xslice.xcol.xc15.qb)=0
.ic v(xdut.xbit0.xslice.xcol_xc15_q)=1 v(xdut.xbit0.xslice.xcol_xc15_qb)=0
.ic v(xdut.xbit1.xslice.xcol.xc15.q)=1 v(xdut.xbit1.xslice.xcol.xc15.qb)=0
.ic v(xdut.xbit1.xslice.xcol_xc15_q)=1 v(xdut.xbit1.xslice.xcol_xc15_qb)=0
.ic v(xdut.xbit2.xslice.xcol.xc15.q)=1 v(xdut.xbit2.xslice.xcol.xc15.qb)=0
.ic v(xdut.xbit2.xslice.xcol_xc15_q)=1 v(xdut.xbit2.xslice.xcol_xc15_qb)=0
.ic v(xdut.xbit3.xslice.xcol.xc15.q)=1 v(xdut.xbit3.xslice.xcol.xc15.qb)=0
.ic v(xdut.xbit3.xslice.xcol_xc15_q)=1 v(xdut.xbit3.xslice.xcol_xc15_qb)=0
.ic v(xdut.xbit0.xslice.xcol.xc0.q)=0 v(xdut.xbit0.xslice.xcol_xc0_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc1.q)=0 v(xdut.xbit0.xslice.xcol_xc1_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc2.q)=0 v(xdut.xbit0.xslice.xcol_xc2_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc3.q)=0 v(xdut.xbit0.xslice.xcol_xc3_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc4.q)=0 v(xdut.xbit0.xslice.xcol_xc4_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc5.q)=0 v(xdut.xbit0.xslice.xcol_xc5_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc6.q)=0 v(xdut.xbit0.xslice.xcol_xc6_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc7.q)=0 v(xdut.xbit0.xslice.xcol_xc7_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc8.q)=0 v(xdut.xbit0.xslice.xcol_xc8_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc9.q)=0 v(xdut.xbit0.xslice.xcol_xc9_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc10.q)=0 v(xdut.xbit0.xslice.xcol_xc10_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc11.q)=0 v(xdut.xbit0.xslice.xcol_xc11_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc12.q)=0 v(xdut.xbit0.xslice.xcol_xc12_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc13.q)=0 v(xdut.xbit0.xslice.xcol_xc13_q)=0
.ic v(xdut.xbit0.xslice.xcol.xc14.q)=0 v(xdut.xbit0.xslice.xcol_xc14_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc0.q)=0 v(xdut.xbit1.xslice.xcol_xc0_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc1.q)=0 v(xdut.xbit1.xslice.xcol_xc1_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc2.q)=0 v(xdut.xbit1.xslice.xcol_xc2_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc3.q)=0 v(xdut.xbit1.xslice.xcol_xc3_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc4.q)=0 v(xdut.xbit1.xslice.xcol_xc4_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc5.q)=0 v(xdut.xbit1.xslice.xcol_xc5_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc6.q)=0 v(xdut.xbit1.xslice.xcol_xc6_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc7.q)=0 v(xdut.xbit1.xslice.xcol_xc7_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc8.q)=0 v(xdut.xbit1.xslice.xcol_xc8_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc9.q)=0 v(xdut.xbit1.xslice.xcol_xc9_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc10.q)=0 v(xdut.xbit1.xslice.xcol_xc10_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc11.q)=0 v(xdut.xbit1.xslice.xcol_xc11_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc12.q)=0 v(xdut.xbit1.xslice.xcol_xc12_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc13.q)=0 v(xdut.xbit1.xslice.xcol_xc13_q)=0
.ic v(xdut.xbit1.xslice.xcol.xc14.q)=0 v(xdut.xbit1.xslice.xcol_xc14_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc0.q)=0 v(xdut.xbit2.xslice.xcol_xc0_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc1.q)=0 v(xdut.xbit2.xslice.xcol_xc1_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc2.q)=0 v(xdut.xbit2.xslice.xcol_xc2_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc3.q)=0 v(xdut.xbit2.xslice.xcol_xc3_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc4.q)=0 v(xdut.xbit2.xslice.xcol_xc4_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc5.q)=0 v(xdut.xbit2.xslice.xcol_xc5_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc6.q)=0 v(xdut.xbit2.xslice.xcol_xc6_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc7.q)=0 v(xdut.xbit2.xslice.xcol_xc7_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc8.q)=0 v(xdut.xbit2.xslice.xcol_xc8_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc9.q)=0 v(xdut.xbit2.xslice.xcol_xc9_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc10.q)=0 v(xdut.xbit2.xslice.xcol_xc10_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc11.q)=0 v(xdut.xbit2.xslice.xcol_xc11_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc12.q)=0 v(xdut.xbit2.xslice.xcol_xc12_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc13.q)=0 v(xdut.xbit2.xslice.xcol_xc13_q)=0
.ic v(xdut.xbit2.xslice.xcol.xc14.q)=0 v(xdut.xbit2.xslice.xcol_xc14_q)=0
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
.ic v(xdut.xout0.x)=0 v(xdut.xout1.x)=0 v(xdut.xout2.x)=0 v(xdut.xout3.x)=0

* autostop ends the run once every Q has risen, the netlist's measures.
.option noopiter gminfactor=100 autostop
.meas tran q0_rise when v(q0)='vdd/2' rise=1
.meas tran q1_rise when v(q1)='vdd/2' rise=1
.meas tran q2_rise when v(q2)='vdd/2' rise=1
.meas tran q3_rise when v(q3)='vdd/2' rise=1

.control
save v(vdd) v(clk) v(xdut.sae) v(xdut.qle) v(q0) v(q1) v(q2) v(q3)
tran 50p 6n 0 50p

* EDGES
let half = v(vdd)[0] / 2
meas tran edge_clk when v(clk)=$&half rise=1
meas tran edge_sae when v(xdut.sae)=$&half rise=1
meas tran edge_qle when v(xdut.qle)=$&half rise=1
meas tran edge_q0 when v(q0)=$&half rise=1
meas tran edge_q1 when v(q1)=$&half rise=1
meas tran edge_q2 when v(q2)=$&half rise=1
meas tran edge_q3 when v(q3)=$&half rise=1
rusage time
* Without it, batch mode goes on to the netlist's measures and runs again.
quit 0
.endc
.end
