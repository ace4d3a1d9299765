* louram: 256-bit SRAM macro, 16 rows by 16 columns, 4-bit words
.subckt louram CLK CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS

* INPUT LATCHES
XLA0 A0 LE A0L A0LB VDD VSS lou_latch
XLA1 A1 LE A1L A1LB VDD VSS lou_latch
XLA2 A2 LE A2L A2LB VDD VSS lou_latch
XLA3 A3 LE A3L A3LB VDD VSS lou_latch
XLA4 A4 LE A4L A4LB VDD VSS lou_latch
XLA5 A5 LE A5L A5LB VDD VSS lou_latch
XLD0 D0 LE D0L D0LB VDD VSS lou_latch
XLD1 D1 LE D1L D1LB VDD VSS lou_latch
XLD2 D2 LE D2L D2LB VDD VSS lou_latch
XLD3 D3 LE D3L D3LB VDD VSS lou_latch
XLWEN WEN LE WENL WENLB VDD VSS lou_latch
XLCEN CEN LE CENL CENLB VDD VSS lou_latch

* CONTROL AND DECODERS
XCTRL CLK CENL WENL LE PCHB WLEN WE SAE QLE VDD VSS lou_ctrl
XROW A2L A2LB A3L A3LB A4L A4LB A5L A5LB WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS lou_rowdec
XCOLDEC A0L A0LB A1L A1LB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 VDD VSS lou_coldec

* BIT GROUPS
* Bit b holds columns 4b to 4b+3; group 3 holds column 15, the far end of every wordline.
XBIT0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 D0L WE SAE SO0 VDD VSS lou_bit
XBIT1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 D1L WE SAE SO1 VDD VSS lou_bit
XBIT2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 D2L WE SAE SO2 VDD VSS lou_bit
XBIT3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 D3L WE SAE SO3 VDD VSS lou_bit

* OUTPUTS
XOUT0 SO0 QLE Q0 VDD VSS lou_dout
XOUT1 SO1 QLE Q1 VDD VSS lou_dout
XOUT2 SO2 QLE Q2 VDD VSS lou_dout
XOUT3 SO3 QLE Q3 VDD VSS lou_dout

* WIRE LOADS
* The wordlines' Metal1 is drawn in every cell tile, so it has no estimate here.
* Column selects: 50 um across four groups, 0.20 fF/um. Each slice draws its own
* short pieces of CS3, CSB3 and the control lines below, and the estimates keep the
* wire between the groups whole.
CCS0 CS0 VSS 10f
CCS1 CS1 VSS 10f
CCS2 CS2 VSS 10f
CCS3 CS3 VSS 10f
CCSB0 CSB0 VSS 10f
CCSB1 CSB1 VSS 10f
CCSB2 CSB2 VSS 10f
CCSB3 CSB3 VSS 10f
* Control lines: 60 um along the column periphery, 0.20 fF/um
CPCHB PCHB VSS 12f
CWE WE VSS 12f
CSAE SAE VSS 12f
CQLE QLE VSS 12f
* Row decoder enable: 30 um, 0.20 fF/um
CWLEN WLEN VSS 6f
* Latch enable and latched inputs: 40 um each, 0.20 fF/um
CLE LE VSS 8f
CA0L A0L VSS 8f
CA0LB A0LB VSS 8f
CA1L A1L VSS 8f
CA1LB A1LB VSS 8f
CA2L A2L VSS 8f
CA2LB A2LB VSS 8f
CA3L A3L VSS 8f
CA3LB A3LB VSS 8f
CA4L A4L VSS 8f
CA4LB A4LB VSS 8f
CA5L A5L VSS 8f
CA5LB A5LB VSS 8f
CD0L D0L VSS 8f
CD1L D1L VSS 8f
CD2L D2L VSS 8f
CD3L D3L VSS 8f
.ends louram
