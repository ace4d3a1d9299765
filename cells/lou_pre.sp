* lou_pre: bitline precharge, equaliser and mux leg
.subckt lou_pre BL BLB PCHB CS CSB DL DLB VDD VSS

* precharge and equalise
* 0.50/0.13: restores a 12 fF bitline within 1 ns at ss
XPC0 BL PCHB VDD NW sg13_lv_pmos w=0.50u l=0.13u
XPC1 BLB PCHB VDD NW sg13_lv_pmos w=0.50u l=0.13u
XEQ BL PCHB BLB NW sg13_lv_pmos w=0.30u l=0.13u

* mux leg
* NMOS 0.80 carries the write pull-down, PMOS 0.80 the read split near VDD
XMN0 BL CS DL PW sg13_lv_nmos w=0.80u l=0.13u
XMP0 BL CSB DL NW sg13_lv_pmos w=0.80u l=0.13u
XMN1 BLB CS DLB PW sg13_lv_nmos w=0.80u l=0.13u
XMP1 BLB CSB DLB NW sg13_lv_pmos w=0.80u l=0.13u

* ring ties
* n+ ring 0.3 um wide round a 2.6 x 1.4 um well, 8.0 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 51 ohm
XTN NW VDD ntap1 R=51 w=0.3u l=8.0u
* p+ ring 0.3 um wide round a 2.6 x 1.0 um region, 7.2 um long: 57 ohm
XTP PW VSS ptap1 R=57 w=0.3u l=7.2u
.ends lou_pre
