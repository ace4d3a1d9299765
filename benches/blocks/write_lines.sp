* write: lou_wdrv pulls DL low for D = 0 through the selected mux leg into its column
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* WE rises at 0.2 ns with D low, precharge off
VIN_WE in_we 0 PWL(0 0 0.15n 0 0.25n {vdd})
XBWE we in_we vdrv 0 sg13g2_buf_4
XBD d 0 vdrv 0 sg13g2_buf_2
XDUT d we dl dlb vdd 0 lou_wdrv

* LOAD
* the group's four mux legs, one selected onto a column of 16 cells, and the amplifier
XSEL bl blb vdd vdd 0 dl dlb vdd 0 lou_pre
XLEG1 bl1 blb1 vdd 0 vdd dl dlb vdd 0 lou_pre
XLEG2 bl2 blb2 vdd 0 vdd dl dlb vdd 0 lou_pre
XLEG3 bl3 blb3 vdd 0 vdd dl dlb vdd 0 lou_pre
XSA dl dlb vdd we 0 so vdd 0 lou_sa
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
.ic v(dl)={vdd} v(dlb)={vdd} v(bl)={vdd} v(blb)={vdd}

.control
tran 5p 3n
let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
meas tran t_we when v(we)=$&half rise=1
meas tran t_dl when v(dl)=$&low fall=1
let t_write_ns = 1e9 * (t_dl - t_we)
echo t_write_ns = $&t_write_ns
rusage time
.endc
.end
