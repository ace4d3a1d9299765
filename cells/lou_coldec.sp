* lou_coldec: 2-to-4 column decoder with both polarities
.subckt lou_coldec A0 A0B A1 A1B CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 VDD VSS

* select 0 (A1 A0 = 00)
* NAND2 0.8/0.6, then CS 1.0/2.0 and CSB 1.0/2.0 for four mux legs and 45 um of wire
XN0A N0 A1B M0 PW sg13_lv_nmos w=0.80u l=0.13u
XN0B M0 A0B VSS PW sg13_lv_nmos w=0.80u l=0.13u
XP0A N0 A0B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XP0B N0 A1B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XS0N CS0 N0 VSS PW sg13_lv_nmos w=1.00u l=0.13u
XS0P CS0 N0 VDD NW sg13_lv_pmos w=2.00u l=0.13u
XB0N CSB0 CS0 VSS PW sg13_lv_nmos w=1.00u l=0.13u
XB0P CSB0 CS0 VDD NW sg13_lv_pmos w=2.00u l=0.13u

* select 1
XN1A N1 A1B M1 PW sg13_lv_nmos w=0.80u l=0.13u
XN1B M1 A0 VSS PW sg13_lv_nmos w=0.80u l=0.13u
XP1A N1 A0 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XP1B N1 A1B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XS1N CS1 N1 VSS PW sg13_lv_nmos w=1.00u l=0.13u
XS1P CS1 N1 VDD NW sg13_lv_pmos w=2.00u l=0.13u
XB1N CSB1 CS1 VSS PW sg13_lv_nmos w=1.00u l=0.13u
XB1P CSB1 CS1 VDD NW sg13_lv_pmos w=2.00u l=0.13u

* select 2
XN2A N2 A1 M2 PW sg13_lv_nmos w=0.80u l=0.13u
XN2B M2 A0B VSS PW sg13_lv_nmos w=0.80u l=0.13u
XP2A N2 A0B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XP2B N2 A1 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XS2N CS2 N2 VSS PW sg13_lv_nmos w=1.00u l=0.13u
XS2P CS2 N2 VDD NW sg13_lv_pmos w=2.00u l=0.13u
XB2N CSB2 CS2 VSS PW sg13_lv_nmos w=1.00u l=0.13u
XB2P CSB2 CS2 VDD NW sg13_lv_pmos w=2.00u l=0.13u

* select 3
XN3A N3 A1 M3 PW sg13_lv_nmos w=0.80u l=0.13u
XN3B M3 A0 VSS PW sg13_lv_nmos w=0.80u l=0.13u
XP3A N3 A0 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XP3B N3 A1 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XS3N CS3 N3 VSS PW sg13_lv_nmos w=1.00u l=0.13u
XS3P CS3 N3 VDD NW sg13_lv_pmos w=2.00u l=0.13u
XB3N CSB3 CS3 VSS PW sg13_lv_nmos w=1.00u l=0.13u
XB3P CSB3 CS3 VDD NW sg13_lv_pmos w=2.00u l=0.13u

* ring ties
* n+ ring 0.3 um wide round the 13.62 x 3.56 um well, 34.4 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 12 ohm
XTN NW VDD ntap1 R=12 w=0.3u l=34.4u
* p+ ring 0.3 um wide round the 13.62 x 2.58 um region, 32.4 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 13 ohm
XTP PW VSS ptap1 R=13 w=0.3u l=32.4u
.ends lou_coldec
