* lou_bit: one bit group of four columns
.subckt lou_bit WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 D WE SAE SO VDD VSS

* COLUMNS
* Column 3 of the group, the farthest from the row decoder, is the drawn slice.
XCOL0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB CS0 CSB0 DL DLB VDD VSS lou_col
XCOL1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB CS1 CSB1 DL DLB VDD VSS lou_col
XCOL2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB CS2 CSB2 DL DLB VDD VSS lou_col
XSLICE BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB CS3 CSB3 DL DLB D WE SAE SO VDD VSS lou_slice

* WIRE LOADS
* Sense output: 15 um to the output latch, 0.20 fF/um, none of it in the slice
CSO SO VSS 3f
.ends lou_bit
