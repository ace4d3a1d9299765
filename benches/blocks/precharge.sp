* precharge: lou_pre restores a bitline written to 0, with its column of 16 cells
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* PCHB falls at 0.2 ns, with the mux leg off
VIN_PCHB in_pchb 0 PWL(0 {vdd} 0.15n {vdd} 0.25n 0)
XBP pchb in_pchb vdrv 0 sg13g2_buf_4
VDL dl 0 {vdd}
VDLB dlb 0 {vdd}
XDUT bl blb pchb 0 vdd dl dlb vdd 0 lou_pre

* LOAD
* the column's 16 cells with their wordlines closed
XC0 bl blb 0 vdd 0 vdd 0 lou_cell
XC1 bl blb 0 vdd 0 vdd 0 lou_cell
XC2 bl blb 0 vdd 0 vdd 0 lou_cell
XC3 bl blb 0 vdd 0 vdd 0 lou_cell
XC4 bl blb 0 vdd 0 vdd 0 lou_cell
XC5 bl blb 0 vdd 0 vdd 0 lou_cell
XC6 bl blb 0 vdd 0 vdd 0 lou_cell
XC7 bl blb 0 vdd 0 vdd 0 lou_cell
XC8 bl blb 0 vdd 0 vdd 0 lou_cell
XC9 bl blb 0 vdd 0 vdd 0 lou_cell
XC10 bl blb 0 vdd 0 vdd 0 lou_cell
XC11 bl blb 0 vdd 0 vdd 0 lou_cell
XC12 bl blb 0 vdd 0 vdd 0 lou_cell
XC13 bl blb 0 vdd 0 vdd 0 lou_cell
XC14 bl blb 0 vdd 0 vdd 0 lou_cell
XC15 bl blb 0 vdd 0 vdd 0 lou_cell

* BL starts where a write of 0 leaves it
.ic v(bl)=0 v(blb)={vdd}

.control
tran 5p 3n
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
meas tran t_pchb when v(pchb)=$&half fall=1
meas tran t_bl when v(bl)=$&high rise=1
let t_precharge_ns = 1e9 * (t_bl - t_pchb)
echo t_precharge_ns = $&t_precharge_ns
rusage time
.endc
.end
