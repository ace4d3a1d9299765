* lou_pre: bitline precharge, equaliser and mux leg
.subckt lou_pre BL BLB PCHB CS CSB DL DLB VDD VSS

* precharge and equalise
* 0.50/0.13: restores a 12 fF bitline within 1 ns at ss
XPC0 BL PCHB VDD NW sg13_lv_pmos w=0.50u l=0.13u
XPC1 BLB PCHB VDD NW sg13_lv_pmos w=0.50u l=0.13u
* EQ at the precharge width, so that the trio shares one diffusion at the pitch
XEQ BL PCHB BLB NW sg13_lv_pmos w=0.50u l=0.13u

* mux leg
* NMOS 0.80 carries the write pull-down, PMOS 0.80 the read split near VDD
XMN0 BL CS DL PW sg13_lv_nmos w=0.80u l=0.13u
XMP0 BL CSB DL NW sg13_lv_pmos w=0.80u l=0.13u
XMN1 BLB CS DLB PW sg13_lv_nmos w=0.80u l=0.13u
XMP1 BLB CSB DLB NW sg13_lv_pmos w=0.80u l=0.13u

* ring ties
* n+ ring 0.3 um wide round the 3.84 x 3.82 um well, 12.2 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 34 ohm
XTN NW VDD ntap1 R=34 w=0.3u l=12.2u
* p+ ring 0.3 um wide round the 3.36 x 2.24 um region, 10.0 um long: 42 ohm
XTP PW VSS ptap1 R=42 w=0.3u l=10.0u
.ends lou_pre
