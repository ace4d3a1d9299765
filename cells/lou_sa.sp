* lou_sa: data-line precharge and current-mirror sense amplifier
.subckt lou_sa DL DLB PCHB WE SAE SO VDD VSS

* data-line precharge and equalise
XPC0 DL PCHB VDD NW sg13_lv_pmos w=0.60u l=0.13u
XPC1 DLB PCHB VDD NW sg13_lv_pmos w=0.60u l=0.13u
XEQ DL PCHB DLB NW sg13_lv_pmos w=0.40u l=0.13u

* input pair and tails
* 2.0/0.5 keeps the pair's own offset near 4 mV sigma
XIN0 OUTB DLB TAIL PW sg13_lv_nmos w=2.00u l=0.50u
XIN1 DIO DL TAIL PW sg13_lv_nmos w=2.00u l=0.50u
* The pre-bias tail runs from the end of precharge, so DIO and OUTB already sit near
* the mirror's operating point when SAE arrives. XTW stops it once WE rises, so it
* draws only in reads, and a read ends with an early precharge. 0.30/1.00 keeps it
* weak: 0.60/0.50 drew 21 uA more at tt and gained no access with the compact slice.
XTB TAIL PCHB TBW PW sg13_lv_nmos w=0.30u l=1.00u
XTW TBW WEB VSS PW sg13_lv_nmos w=0.60u l=0.13u
XWN WEB WE VSS PW sg13_lv_nmos w=0.30u l=0.13u
XWP WEB WE VDD NW sg13_lv_pmos w=0.60u l=0.13u
XTL TAIL SAE VSS PW sg13_lv_nmos w=0.50u l=1.00u

* mirror load
* 4.0/0.3: low diode voltage for the pair's headroom, 1.2 um2 for its mismatch
XMD DIO DIO VDD NW sg13_lv_pmos w=4.00u l=0.30u
XMO OUTB DIO VDD NW sg13_lv_pmos w=4.00u l=0.30u
XEO DIO SAE OUTB NW sg13_lv_pmos w=0.30u l=0.13u

* balance-point output stage
* XP1 copies the diode and XP2 follows OUTB into an NMOS mirror, so SOB trips exactly
* where OUTB equals DIO and the stage adds no built-in offset.
XP1 N1 DIO VDD NW sg13_lv_pmos w=2.00u l=0.30u
XP2 SOB OUTB VDD NW sg13_lv_pmos w=2.00u l=0.30u
* 0.40/0.30 keeps N1's capacitance low, since N1 charging was the slow step of SO
XN1 N1 N1 VSS PW sg13_lv_nmos w=0.40u l=0.30u
XN2 SOB N1 VSS PW sg13_lv_nmos w=0.40u l=0.30u

* output and idle level
* SOB is held at VDD while SAE is low, so SO idles low and never floats
XRS SOB SAE VDD NW sg13_lv_pmos w=0.30u l=0.13u
XSN SO SOB VSS PW sg13_lv_nmos w=0.40u l=0.13u
XSP SO SOB VDD NW sg13_lv_pmos w=0.80u l=0.13u

* ring ties
* n+ ring 0.3 um wide round the 17.78 x 5.83 um well, 44.1 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 9.6 ohm
XTN NW VDD ntap1 R=9.6 w=0.3u l=44.1u
* p+ ring 0.3 um wide round the 18.00 x 3.25 um region, 41.3 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 10.3 ohm
XTP PW VSS ptap1 R=10.3 w=0.3u l=41.3u
.ends lou_sa
