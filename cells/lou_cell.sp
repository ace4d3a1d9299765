* lou_cell: six-transistor bit cell
.subckt lou_cell BL BLB WL VDD VSS NW PW

* storage latch
* pull-down 0.60/0.13: twice the pass gate, for read stability
XPD0 Q QB VSS PW sg13_lv_nmos w=0.60u l=0.13u
XPD1 QB Q VSS PW sg13_lv_nmos w=0.60u l=0.13u
* pull-up 0.15/0.13: kit minimum width, half the pass gate, for writability
XPU0 Q QB VDD NW sg13_lv_pmos w=0.15u l=0.13u
XPU1 QB Q VDD NW sg13_lv_pmos w=0.15u l=0.13u

* access
* pass gate 0.30/0.13: sets the read current against the 12 fF bitline
XPG0 BL WL Q PW sg13_lv_nmos w=0.30u l=0.13u
XPG1 BLB WL QB PW sg13_lv_nmos w=0.30u l=0.13u
.ends lou_cell
