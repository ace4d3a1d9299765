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
* n+ ring 0.3 um wide round a 2.6 x 1.0 um well, 7.2 um long: 57 ohm
XTN NW VDD ntap1 R=57 w=0.3u l=7.2u
* p+ ring 0.3 um wide round a 2.6 x 1.6 um region, 8.4 um long: 49 ohm
XTP PW VSS ptap1 R=49 w=0.3u l=8.4u
.ends lou_wdrv
