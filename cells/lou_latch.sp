* lou_latch: input latch, transparent while LE is high
.subckt lou_latch D LE Q QB VDD VSS

* enable complement
XEN LEB LE VSS PW sg13_lv_nmos w=0.30u l=0.13u
XEP LEB LE VDD NW sg13_lv_pmos w=0.60u l=0.13u

* input gate
XGN D LE X PW sg13_lv_nmos w=0.40u l=0.13u
XGP D LEB X NW sg13_lv_pmos w=0.60u l=0.13u

* storage and outputs
* 0.6/1.2 outputs each drive two decoder gates and about 30 um of wire
XB0N QB X VSS PW sg13_lv_nmos w=0.60u l=0.13u
XB0P QB X VDD NW sg13_lv_pmos w=1.20u l=0.13u
XB1N Q QB VSS PW sg13_lv_nmos w=0.60u l=0.13u
XB1P Q QB VDD NW sg13_lv_pmos w=1.20u l=0.13u

* feedback gate
* XFP at 0.20 like XFN, so it shares a diffusion with the wider input gate
XFN Q LEB X PW sg13_lv_nmos w=0.20u l=0.13u
XFP Q LE X NW sg13_lv_pmos w=0.20u l=0.13u

* ring ties
* n+ ring 0.3 um wide round the 3.82 x 4.48 um well, 16.6 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 25 ohm
XTN NW VDD ntap1 R=25 w=0.3u l=16.6u
* p+ ring 0.3 um wide round the 3.82 x 3.02 um region, 13.7 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 31 ohm
XTP PW VSS ptap1 R=31 w=0.3u l=13.7u
.ends lou_latch
