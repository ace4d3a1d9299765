* lou_dout: output latch and driver
.subckt lou_dout SO QLE Q VDD VSS

* enable complement
XEN QLEB QLE VSS PW sg13_lv_nmos w=0.30u l=0.13u
XEP QLEB QLE VDD NW sg13_lv_pmos w=0.60u l=0.13u

* input gate
XGN SO QLE X PW sg13_lv_nmos w=0.40u l=0.13u
XGP SO QLEB X NW sg13_lv_pmos w=0.60u l=0.13u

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
XTN NW VDD ntap1 R=49 w=0.3u l=8.4u
XTP PW VSS ptap1 R=49 w=0.3u l=8.4u
.ends lou_dout
