* lou_wdrv: cross-coupled write driver
.subckt lou_wdrv D WE DL DLB VDD VSS

* data complement
XIN DB D VSS PW sg13_lv_nmos w=0.30u l=0.13u
XIP DB D VDD NW sg13_lv_pmos w=0.60u l=0.13u

* pull-downs
* Two 1.6/0.13 in series pull a data line and its bitline through the mux leg
* well past the cell's trip point while the cross-coupled PMOS hold the other side.
XN0 DL DB S0 PW sg13_lv_nmos w=1.60u l=0.13u
XE0 S0 WE VSS PW sg13_lv_nmos w=1.60u l=0.13u
XN1 DLB D S1 PW sg13_lv_nmos w=1.60u l=0.13u
XE1 S1 WE VSS PW sg13_lv_nmos w=1.60u l=0.13u

* keepers
* 0.30/0.13 is weak against the pull-down, and holds the high line at VDD during a write
XK0 DL DLB VDD NW sg13_lv_pmos w=0.30u l=0.13u
XK1 DLB DL VDD NW sg13_lv_pmos w=0.30u l=0.13u

* ring ties
* n+ ring 0.3 um wide round the 7.05 x 1.63 um well, 17.4 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 24 ohm
XTN NW VDD ntap1 R=24 w=0.3u l=17.4u
* p+ ring 0.3 um wide round the 8.40 x 2.28 um region, 21.4 um long:
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) = 20 ohm
XTP PW VSS ptap1 R=20 w=0.3u l=21.4u
.ends lou_wdrv
