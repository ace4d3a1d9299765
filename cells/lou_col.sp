* lou_col: sixteen guarded cells in mirrored pairs with their precharge and mux leg
.subckt lou_col BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB CS CSB DL DLB VDD VSS

* CELLS
* Row r sits in n-well r/2 and p-region (r+1)/2: even rows have NMOS at the bottom,
* odd rows are mirrored, so rows 2k and 2k+1 share an n-well and rows 2k+1 and 2k+2 a p-region.
XC0 BL BLB WL0 VDD VSS NW0 PW0 lou_cell
XC1 BL BLB WL1 VDD VSS NW0 PW1 lou_cell
XC2 BL BLB WL2 VDD VSS NW1 PW1 lou_cell
XC3 BL BLB WL3 VDD VSS NW1 PW2 lou_cell
XC4 BL BLB WL4 VDD VSS NW2 PW2 lou_cell
XC5 BL BLB WL5 VDD VSS NW2 PW3 lou_cell
XC6 BL BLB WL6 VDD VSS NW3 PW3 lou_cell
XC7 BL BLB WL7 VDD VSS NW3 PW4 lou_cell
XC8 BL BLB WL8 VDD VSS NW4 PW4 lou_cell
XC9 BL BLB WL9 VDD VSS NW4 PW5 lou_cell
XC10 BL BLB WL10 VDD VSS NW5 PW5 lou_cell
XC11 BL BLB WL11 VDD VSS NW5 PW6 lou_cell
XC12 BL BLB WL12 VDD VSS NW6 PW6 lou_cell
XC13 BL BLB WL13 VDD VSS NW6 PW7 lou_cell
XC14 BL BLB WL14 VDD VSS NW7 PW7 lou_cell
XC15 BL BLB WL15 VDD VSS NW7 PW8 lou_cell

* PERIPHERY
XPRE BL BLB PCHB CS CSB DL DLB VDD VSS lou_pre

* N+ RINGS
* Each ring is 0.3 um wide round a 2.6 x 1.2 um n-well (two PMOS halves), 7.6 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 54 ohm.
XTN0 NW0 VDD ntap1 R=54 w=0.3u l=7.6u
XTN1 NW1 VDD ntap1 R=54 w=0.3u l=7.6u
XTN2 NW2 VDD ntap1 R=54 w=0.3u l=7.6u
XTN3 NW3 VDD ntap1 R=54 w=0.3u l=7.6u
XTN4 NW4 VDD ntap1 R=54 w=0.3u l=7.6u
XTN5 NW5 VDD ntap1 R=54 w=0.3u l=7.6u
XTN6 NW6 VDD ntap1 R=54 w=0.3u l=7.6u
XTN7 NW7 VDD ntap1 R=54 w=0.3u l=7.6u

* P+ RINGS
* Inner rings enclose two NMOS halves, 2.6 x 1.6 um, 8.4 um long: 49 ohm.
* The bottom and top regions hold one half each, 2.6 x 0.8 um, 6.8 um long: 60 ohm.
XTP0 PW0 VSS ptap1 R=60 w=0.3u l=6.8u
XTP1 PW1 VSS ptap1 R=49 w=0.3u l=8.4u
XTP2 PW2 VSS ptap1 R=49 w=0.3u l=8.4u
XTP3 PW3 VSS ptap1 R=49 w=0.3u l=8.4u
XTP4 PW4 VSS ptap1 R=49 w=0.3u l=8.4u
XTP5 PW5 VSS ptap1 R=49 w=0.3u l=8.4u
XTP6 PW6 VSS ptap1 R=49 w=0.3u l=8.4u
XTP7 PW7 VSS ptap1 R=49 w=0.3u l=8.4u
XTP8 PW8 VSS ptap1 R=60 w=0.3u l=6.8u
.ends lou_col
