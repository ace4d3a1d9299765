* model chain: one read of address 63 through lou_ctrl, lou_rowdec, the four slices and lou_dout
* signoff's netlist supplies every block.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
* The drivers and the Q loads have their own supply, as in the macro's benches.
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* INPUT DRIVERS
* The latched inputs are static through the read, so kit buffers from DC levels
* stand for the input latches. Address 63 is row 15, column 3 of every group.
VIN_CLK in_clk 0 PWL(0 0 0.1n 0 0.2n {vdd})
VIN_HIGH in_high 0 {vdd}
VIN_LOW in_low 0 0
XBCLK clk in_clk vdrv 0 sg13g2_buf_2
XBCEN cenl in_low vdrv 0 sg13g2_buf_2
XBWEN wenl in_high vdrv 0 sg13g2_buf_2
XBA2 a2l in_high vdrv 0 sg13g2_buf_2
XBA2B a2lb in_low vdrv 0 sg13g2_buf_2
XBA3 a3l in_high vdrv 0 sg13g2_buf_2
XBA3B a3lb in_low vdrv 0 sg13g2_buf_2
XBA4 a4l in_high vdrv 0 sg13g2_buf_2
XBA4B a4lb in_low vdrv 0 sg13g2_buf_2
XBA5 a5l in_high vdrv 0 sg13g2_buf_2
XBA5B a5lb in_low vdrv 0 sg13g2_buf_2
XBCS3 cs3 in_high vdrv 0 sg13g2_buf_2
XBCSB3 csb3 in_low vdrv 0 sg13g2_buf_2
XBCS cs in_low vdrv 0 sg13g2_buf_2
XBCSB csb in_high vdrv 0 sg13g2_buf_2
XBD d in_low vdrv 0 sg13g2_buf_2

* CONTROL AND ROW DECODER
XCTRL clk cenl wenl le pchb wlen we sae qle vdd 0 lou_ctrl
XROW a2l a2lb a3l a3lb a4l a4lb a5l a5lb wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 lou_rowdec

* COLUMNS
* The four slices are the selected column of each group. The other twelve columns
* load DL, DLB and PCHB through their precharge and mux legs, and wordline 15
* through twelve cells whose bitlines stay at VDD through the read.
XS0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb cs3 csb3 dl0 dlb0 d we sae so0 vdd 0 lou_slice
XS1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb cs3 csb3 dl1 dlb1 d we sae so1 vdd 0 lou_slice
XS2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb cs3 csb3 dl2 dlb2 d we sae so2 vdd 0 lou_slice
XS3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb cs3 csb3 dl3 dlb3 d we sae so3 vdd 0 lou_slice
XP00 bl00 blb00 pchb cs csb dl0 dlb0 vdd 0 lou_pre
XP01 bl01 blb01 pchb cs csb dl0 dlb0 vdd 0 lou_pre
XP02 bl02 blb02 pchb cs csb dl0 dlb0 vdd 0 lou_pre
XP10 bl10 blb10 pchb cs csb dl1 dlb1 vdd 0 lou_pre
XP11 bl11 blb11 pchb cs csb dl1 dlb1 vdd 0 lou_pre
XP12 bl12 blb12 pchb cs csb dl1 dlb1 vdd 0 lou_pre
XP20 bl20 blb20 pchb cs csb dl2 dlb2 vdd 0 lou_pre
XP21 bl21 blb21 pchb cs csb dl2 dlb2 vdd 0 lou_pre
XP22 bl22 blb22 pchb cs csb dl2 dlb2 vdd 0 lou_pre
XP30 bl30 blb30 pchb cs csb dl3 dlb3 vdd 0 lou_pre
XP31 bl31 blb31 pchb cs csb dl3 dlb3 vdd 0 lou_pre
XP32 bl32 blb32 pchb cs csb dl3 dlb3 vdd 0 lou_pre
XW0 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW1 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW2 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW3 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW4 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW5 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW6 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW7 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW8 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW9 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW10 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XW11 vdd vdd wl15 vdd 0 vdd 0 lou_cell

* OUTPUTS
* a kit buf_4 input and 20 fF on every Q
XO0 so0 qle q0 vdd 0 lou_dout
XO1 so1 qle q1 vdd 0 lou_dout
XO2 so2 qle q2 vdd 0 lou_dout
XO3 so3 qle q3 vdd 0 lou_dout
XLQ0 load0 q0 vdrv 0 sg13g2_buf_4
XLQ1 load1 q1 vdrv 0 sg13g2_buf_4
XLQ2 load2 q2 vdrv 0 sg13g2_buf_4
XLQ3 load3 q3 vdrv 0 sg13g2_buf_4
CQ0 q0 0 20f
CQ1 q1 0 20f
CQ2 q2 0 20f
CQ3 q3 0 20f

* WIRE LOADS
* the estimates of lou_bit and louram for the nets that are not drawn
CBL00 bl00 0 6f
CBLB00 blb00 0 6f
CBL01 bl01 0 6f
CBLB01 blb01 0 6f
CBL02 bl02 0 6f
CBLB02 blb02 0 6f
CBL10 bl10 0 6f
CBLB10 blb10 0 6f
CBL11 bl11 0 6f
CBLB11 blb11 0 6f
CBL12 bl12 0 6f
CBLB12 blb12 0 6f
CBL20 bl20 0 6f
CBLB20 blb20 0 6f
CBL21 bl21 0 6f
CBLB21 blb21 0 6f
CBL22 bl22 0 6f
CBLB22 blb22 0 6f
CBL30 bl30 0 6f
CBLB30 blb30 0 6f
CBL31 bl31 0 6f
CBLB31 blb31 0 6f
CBL32 bl32 0 6f
CBLB32 blb32 0 6f
CDL0 dl0 0 2f
CDLB0 dlb0 0 2f
CSO0 so0 0 3f
CDL1 dl1 0 2f
CDLB1 dlb1 0 2f
CSO1 so1 0 3f
CDL2 dl2 0 2f
CDLB2 dlb2 0 2f
CSO2 so2 0 3f
CDL3 dl3 0 2f
CDLB3 dlb3 0 2f
CSO3 so3 0 3f
CWL0 wl0 0 6f
CWL1 wl1 0 6f
CWL2 wl2 0 6f
CWL3 wl3 0 6f
CWL4 wl4 0 6f
CWL5 wl5 0 6f
CWL6 wl6 0 6f
CWL7 wl7 0 6f
CWL8 wl8 0 6f
CWL9 wl9 0 6f
CWL10 wl10 0 6f
CWL11 wl11 0 6f
CWL12 wl12 0 6f
CWL13 wl13 0 6f
CWL14 wl14 0 6f
CWL15 wl15 0 6f
CPCHB pchb 0 12f
CWE we 0 12f
CSAE sae 0 12f
CQLE qle 0 12f
CWLEN wlen 0 6f
CLE le 0 8f

* STORED DATA
* Row 15 of every slice holds a 1 and the rest of its column a 0, and the output
* latches start at 0, so every Q rises. Each cell is named as in the schematic and
* as in the drawn slice; ngspice skips an .ic on a missing node.
.ic v(xs0.xcol.xc15.q)=1 v(xs0.xcol.xc15.qb)=0 v(xs0.xcol_xc15_q)=1 v(xs0.xcol_xc15_qb)=0
.ic v(xs1.xcol.xc15.q)=1 v(xs1.xcol.xc15.qb)=0 v(xs1.xcol_xc15_q)=1 v(xs1.xcol_xc15_qb)=0
.ic v(xs2.xcol.xc15.q)=1 v(xs2.xcol.xc15.qb)=0 v(xs2.xcol_xc15_q)=1 v(xs2.xcol_xc15_qb)=0
.ic v(xs3.xcol.xc15.q)=1 v(xs3.xcol.xc15.qb)=0 v(xs3.xcol_xc15_q)=1 v(xs3.xcol_xc15_qb)=0
.ic v(xs0.xcol.xc0.q)=0 v(xs0.xcol_xc0_q)=0
.ic v(xs0.xcol.xc1.q)=0 v(xs0.xcol_xc1_q)=0
.ic v(xs0.xcol.xc2.q)=0 v(xs0.xcol_xc2_q)=0
.ic v(xs0.xcol.xc3.q)=0 v(xs0.xcol_xc3_q)=0
.ic v(xs0.xcol.xc4.q)=0 v(xs0.xcol_xc4_q)=0
.ic v(xs0.xcol.xc5.q)=0 v(xs0.xcol_xc5_q)=0
.ic v(xs0.xcol.xc6.q)=0 v(xs0.xcol_xc6_q)=0
.ic v(xs0.xcol.xc7.q)=0 v(xs0.xcol_xc7_q)=0
.ic v(xs0.xcol.xc8.q)=0 v(xs0.xcol_xc8_q)=0
.ic v(xs0.xcol.xc9.q)=0 v(xs0.xcol_xc9_q)=0
.ic v(xs0.xcol.xc10.q)=0 v(xs0.xcol_xc10_q)=0
.ic v(xs0.xcol.xc11.q)=0 v(xs0.xcol_xc11_q)=0
.ic v(xs0.xcol.xc12.q)=0 v(xs0.xcol_xc12_q)=0
.ic v(xs0.xcol.xc13.q)=0 v(xs0.xcol_xc13_q)=0
.ic v(xs0.xcol.xc14.q)=0 v(xs0.xcol_xc14_q)=0
.ic v(xs1.xcol.xc0.q)=0 v(xs1.xcol_xc0_q)=0
.ic v(xs1.xcol.xc1.q)=0 v(xs1.xcol_xc1_q)=0
.ic v(xs1.xcol.xc2.q)=0 v(xs1.xcol_xc2_q)=0
.ic v(xs1.xcol.xc3.q)=0 v(xs1.xcol_xc3_q)=0
.ic v(xs1.xcol.xc4.q)=0 v(xs1.xcol_xc4_q)=0
.ic v(xs1.xcol.xc5.q)=0 v(xs1.xcol_xc5_q)=0
.ic v(xs1.xcol.xc6.q)=0 v(xs1.xcol_xc6_q)=0
.ic v(xs1.xcol.xc7.q)=0 v(xs1.xcol_xc7_q)=0
.ic v(xs1.xcol.xc8.q)=0 v(xs1.xcol_xc8_q)=0
.ic v(xs1.xcol.xc9.q)=0 v(xs1.xcol_xc9_q)=0
.ic v(xs1.xcol.xc10.q)=0 v(xs1.xcol_xc10_q)=0
.ic v(xs1.xcol.xc11.q)=0 v(xs1.xcol_xc11_q)=0
.ic v(xs1.xcol.xc12.q)=0 v(xs1.xcol_xc12_q)=0
.ic v(xs1.xcol.xc13.q)=0 v(xs1.xcol_xc13_q)=0
.ic v(xs1.xcol.xc14.q)=0 v(xs1.xcol_xc14_q)=0
.ic v(xs2.xcol.xc0.q)=0 v(xs2.xcol_xc0_q)=0
.ic v(xs2.xcol.xc1.q)=0 v(xs2.xcol_xc1_q)=0
.ic v(xs2.xcol.xc2.q)=0 v(xs2.xcol_xc2_q)=0
.ic v(xs2.xcol.xc3.q)=0 v(xs2.xcol_xc3_q)=0
.ic v(xs2.xcol.xc4.q)=0 v(xs2.xcol_xc4_q)=0
.ic v(xs2.xcol.xc5.q)=0 v(xs2.xcol_xc5_q)=0
.ic v(xs2.xcol.xc6.q)=0 v(xs2.xcol_xc6_q)=0
.ic v(xs2.xcol.xc7.q)=0 v(xs2.xcol_xc7_q)=0
.ic v(xs2.xcol.xc8.q)=0 v(xs2.xcol_xc8_q)=0
.ic v(xs2.xcol.xc9.q)=0 v(xs2.xcol_xc9_q)=0
.ic v(xs2.xcol.xc10.q)=0 v(xs2.xcol_xc10_q)=0
.ic v(xs2.xcol.xc11.q)=0 v(xs2.xcol_xc11_q)=0
.ic v(xs2.xcol.xc12.q)=0 v(xs2.xcol_xc12_q)=0
.ic v(xs2.xcol.xc13.q)=0 v(xs2.xcol_xc13_q)=0
.ic v(xs2.xcol.xc14.q)=0 v(xs2.xcol_xc14_q)=0
.ic v(xs3.xcol.xc0.q)=0 v(xs3.xcol_xc0_q)=0
.ic v(xs3.xcol.xc1.q)=0 v(xs3.xcol_xc1_q)=0
.ic v(xs3.xcol.xc2.q)=0 v(xs3.xcol_xc2_q)=0
.ic v(xs3.xcol.xc3.q)=0 v(xs3.xcol_xc3_q)=0
.ic v(xs3.xcol.xc4.q)=0 v(xs3.xcol_xc4_q)=0
.ic v(xs3.xcol.xc5.q)=0 v(xs3.xcol_xc5_q)=0
.ic v(xs3.xcol.xc6.q)=0 v(xs3.xcol_xc6_q)=0
.ic v(xs3.xcol.xc7.q)=0 v(xs3.xcol_xc7_q)=0
.ic v(xs3.xcol.xc8.q)=0 v(xs3.xcol_xc8_q)=0
.ic v(xs3.xcol.xc9.q)=0 v(xs3.xcol_xc9_q)=0
.ic v(xs3.xcol.xc10.q)=0 v(xs3.xcol_xc10_q)=0
.ic v(xs3.xcol.xc11.q)=0 v(xs3.xcol_xc11_q)=0
.ic v(xs3.xcol.xc12.q)=0 v(xs3.xcol_xc12_q)=0
.ic v(xs3.xcol.xc13.q)=0 v(xs3.xcol_xc13_q)=0
.ic v(xs3.xcol.xc14.q)=0 v(xs3.xcol_xc14_q)=0
.ic v(xo0.x)=0 v(xo1.x)=0 v(xo2.x)=0 v(xo3.x)=0

* autostop ends the run once every Q has risen, the netlist's measures.
.option noopiter gminfactor=100 autostop
.meas tran q0_rise when v(q0)='vdd/2' rise=1
.meas tran q1_rise when v(q1)='vdd/2' rise=1
.meas tran q2_rise when v(q2)='vdd/2' rise=1
.meas tran q3_rise when v(q3)='vdd/2' rise=1

.control
save v(vdd) v(clk) v(sae) v(qle) v(wl15) v(so0) v(q0) v(so1) v(q1) v(so2) v(q2) v(so3) v(q3) v(dl3) v(dlb3)
tran 20p 6n 0 50p

* EDGES
* Each is the first rise through VDD/2; meas prints it, and a missing one is not printed.
let half = v(vdd)[0] / 2
meas tran edge_clk when v(clk)=$&half rise=1
meas tran edge_sae when v(sae)=$&half rise=1
meas tran edge_qle when v(qle)=$&half rise=1
meas tran edge_wl15 when v(wl15)=$&half rise=1
meas tran edge_so0 when v(so0)=$&half rise=1
meas tran edge_so1 when v(so1)=$&half rise=1
meas tran edge_so2 when v(so2)=$&half rise=1
meas tran edge_so3 when v(so3)=$&half rise=1
meas tran edge_q0 when v(q0)=$&half rise=1
meas tran edge_q1 when v(q1)=$&half rise=1
meas tran edge_q2 when v(q2)=$&half rise=1
meas tran edge_q3 when v(q3)=$&half rise=1
meas tran dl_sae find v(dl3) at=$&edge_sae
meas tran dlb_sae find v(dlb3) at=$&edge_sae
let split_mv = 1000 * (dl_sae - dlb_sae)
echo split_mv = $&split_mv
rusage time
* Without it, batch mode goes on to the netlist's measures and runs again.
quit 0
.endc
.end
