* lou_cell: six-transistor bit cell
.subckt lou_cell BL BLB WL VDD VSS NW PW

* STORAGE LATCH
* Pull-down 0.65/0.13: W/L 3.25 times the pass gate's, for read stability at fs and ff
XPD0 Q QB VSS PW sg13_lv_nmos w=0.65u l=0.13u
XPD1 QB Q VSS PW sg13_lv_nmos w=0.65u l=0.13u
* Pull-up 0.15/0.40: W/L a quarter of the pass gate's, for write margin at sf
* and ss. The long channel also cuts the PMOS off-current 4.6 times at 125 C.
XPU0 Q QB VDD NW sg13_lv_pmos w=0.15u l=0.40u
XPU1 QB Q VDD NW sg13_lv_pmos w=0.15u l=0.40u

* ACCESS
* Pass gate 0.20/0.13: 39 uA read current at ss and -40 C, where the 12 fF
* bitline needs 20 uA. NMOS off-current rises with channel length in this kit,
* so the length stays minimum and the width small. The cell leaks 6.9 nA at ff,
* 1.32 V and 125 C, 1.8 uA for the array.
XPG0 BL WL Q PW sg13_lv_nmos w=0.20u l=0.13u
XPG1 BLB WL QB PW sg13_lv_nmos w=0.20u l=0.13u
.ends lou_cell
