* lou_sa: data-line precharge and current-mirror sense amplifier
.subckt lou_sa DL DLB PCHB SAE SO VDD VSS

* data-line precharge and equalise
XPC0 DL PCHB VDD NW sg13_lv_pmos w=0.60u l=0.13u
XPC1 DLB PCHB VDD NW sg13_lv_pmos w=0.60u l=0.13u
XEQ DL PCHB DLB NW sg13_lv_pmos w=0.40u l=0.13u

* input pair and tail
* 2.0/0.5 sets the pair's own offset near 4 mV sigma. The long tail limits the
* current to about 12 uA, so the pair stays near the edge of saturation with its
* gates at VDD.
XIN0 OUTB DLB TAIL PW sg13_lv_nmos w=2.00u l=0.50u
XIN1 DIO DL TAIL PW sg13_lv_nmos w=2.00u l=0.50u
XTL TAIL SAE VSS PW sg13_lv_nmos w=0.30u l=3.00u

* mirror load
* 4.0/0.5 keeps the diode voltage low enough for the pair. Its mismatch reaches
* the input scaled by gm over the pair's, so the area is kept at 2 um2.
XMD DIO DIO VDD NW sg13_lv_pmos w=4.00u l=0.50u
XMO OUTB DIO VDD NW sg13_lv_pmos w=4.00u l=0.50u
XEO DIO SAE OUTB NW sg13_lv_pmos w=0.30u l=0.13u

* balance-point output stage
* A twice-scaled copy of the diode half: mirror device, input pair with one gate
* on each data line, and tail. At balance SOB equals DIO, so the stage trips at
* the mirror's balance point and adds no built-in offset.
XOP SOB OUTB VDD NW sg13_lv_pmos w=8.00u l=0.50u
XRN0 SOB DL RTAIL PW sg13_lv_nmos w=2.00u l=0.50u
XRN1 SOB DLB RTAIL PW sg13_lv_nmos w=2.00u l=0.50u
XRT RTAIL SAE VSS PW sg13_lv_nmos w=0.30u l=3.00u

* output and idle level
* SOB is held at VDD while SAE is low, so SO idles low and never floats.
XRS SOB SAE VDD NW sg13_lv_pmos w=0.30u l=0.13u
XSN SO SOB VSS PW sg13_lv_nmos w=0.30u l=0.13u
XSP SO SOB VDD NW sg13_lv_pmos w=0.60u l=0.13u

* ring ties
* n+ ring 0.3 um wide round a 5.0 x 2.0 um well, 14 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 30 ohm
XTN NW VDD ntap1 R=30 w=0.3u l=14u
* p+ ring 0.3 um wide round a 5.0 x 2.0 um region, 14 um long: 30 ohm
XTP PW VSS ptap1 R=30 w=0.3u l=14u
.ends lou_sa
