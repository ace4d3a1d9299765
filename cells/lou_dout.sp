* lou_dout: output latch and driver
.subckt lou_dout SO QLE Q VDD VSS

* enable complement
* 0.40/0.80 and the input gate's 0.80 PMOS: a 1 passes through the PMOS, so QLEB's
* fall and X's rise set the read's last stage; with the drawn wires on X, Y and QLEB
* they took QLE to Q from 0.41 to 0.38 ns at ss and 125 C (extracted)
XEN QLEB QLE VSS PW sg13_lv_nmos w=0.40u l=0.13u
XEP QLEB QLE VDD NW sg13_lv_pmos w=0.80u l=0.13u

* input gate
XGN SO QLE X PW sg13_lv_nmos w=0.40u l=0.13u
XGP SO QLEB X NW sg13_lv_pmos w=0.80u l=0.13u

* storage
XB0N Y X VSS PW sg13_lv_nmos w=0.40u l=0.13u
XB0P Y X VDD NW sg13_lv_pmos w=0.80u l=0.13u
XB1N XF Y VSS PW sg13_lv_nmos w=0.20u l=0.13u
XB1P XF Y VDD NW sg13_lv_pmos w=0.30u l=0.13u
XFN XF QLEB X PW sg13_lv_nmos w=0.20u l=0.13u
XFP XF QLE X NW sg13_lv_pmos w=0.30u l=0.13u

* output driver
* 1.5/3.0 drives a buf_4 input and 20 fF in about 60 ps at ss
XDN Q Y VSS PW sg13_lv_nmos w=1.50u l=0.13u
XDP Q Y VDD NW sg13_lv_pmos w=3.00u l=0.13u

* ring ties
* n+ ring 0.3 um wide round the 10.13 x 2.07 um well, 24.4 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 17 ohm
XTN NW VDD ntap1 R=17 w=0.3u l=24.4u
* p+ ring 0.3 um wide round the 10.13 x 1.65 um region, 23.6 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 18 ohm
XTP PW VSS ptap1 R=18 w=0.3u l=23.6u
.ends lou_dout
