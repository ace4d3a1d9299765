* lou_slice: the drawn column slice
.subckt lou_slice BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB CS CSB DL DLB D WE SAE SO VDD VSS
XCOL BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB CS CSB DL DLB VDD VSS lou_col
XWDRV D WE DL DLB VDD VSS lou_wdrv
XSA DL DLB PCHB WE SAE SO VDD VSS lou_sa
.ends lou_slice
