* lou_sa: data-line precharge and current-mirror sense amplifier
.subckt lou_sa DL DLB PCHB SAE SO VDD VSS

* data-line precharge and equalise
XPC0 DL PCHB VDD NW sg13_lv_pmos w=0.60u l=0.13u
XPC1 DLB PCHB VDD NW sg13_lv_pmos w=0.60u l=0.13u
XEQ DL PCHB DLB NW sg13_lv_pmos w=0.40u l=0.13u

* input pair and tail
* 2.0/0.26 keeps the pair's own mismatch to a few mV
XIN0 OUTB DLB TAIL PW sg13_lv_nmos w=2.00u l=0.26u
XIN1 DIO DL TAIL PW sg13_lv_nmos w=2.00u l=0.26u
XTL TAIL SAE VSS PW sg13_lv_nmos w=1.00u l=0.13u

* mirror load
* long channel: its mismatch reaches the input scaled by gm over the pair's
XMD DIO DIO VDD NW sg13_lv_pmos w=2.00u l=0.50u
XMO OUTB DIO VDD NW sg13_lv_pmos w=2.00u l=0.50u

* output stage
* A copy of the mirror device against a copy of the tail: both carry the tail current
* exactly at balance, so the stage trips where OUTB sits at the diode voltage.
XOP SOB OUTB VDD NW sg13_lv_pmos w=4.00u l=0.50u
XON SOB SAE VSS PW sg13_lv_nmos w=1.00u l=0.13u
XSN SO SOB VSS PW sg13_lv_nmos w=0.50u l=0.13u
XSP SO SOB VDD NW sg13_lv_pmos w=1.00u l=0.13u

* ring ties
XTN NW VDD ntap1 R=40 w=0.3u l=11u
XTP PW VSS ptap1 R=40 w=0.3u l=11u
.ends lou_sa
