* wordline: lou_rowdec raises wordline 15 from WLEN, with its row of 16 cells
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* Address 15 (A5..A2 high) settles from the start; WLEN rises at 0.2 ns.
VIN_WLEN in_wlen 0 PWL(0 0 0.15n 0 0.25n {vdd})
VIN_HIGH in_high 0 {vdd}
XBWLEN wlen in_wlen vdrv 0 sg13g2_buf_4
XBA2 a2 in_high vdrv 0 sg13g2_buf_2
XBA3 a3 in_high vdrv 0 sg13g2_buf_2
XBA4 a4 in_high vdrv 0 sg13g2_buf_2
XBA5 a5 in_high vdrv 0 sg13g2_buf_2
XBA2B a2b 0 vdrv 0 sg13g2_buf_2
XBA3B a3b 0 vdrv 0 sg13g2_buf_2
XBA4B a4b 0 vdrv 0 sg13g2_buf_2
XBA5B a5b 0 vdrv 0 sg13g2_buf_2
XDUT a2 a2b a3 a3b a4 a4b a5 a5b wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd 0 lou_rowdec

* LOAD
* the 16 cells of row 15, bitlines precharged, and the wordline's Metal1 across them
XC0 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC1 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC2 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC3 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC4 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC5 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC6 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC7 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC8 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC9 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC10 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC11 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC12 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC13 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC14 vdd vdd wl15 vdd 0 vdd 0 lou_cell
XC15 vdd vdd wl15 vdd 0 vdd 0 lou_cell
CWL wl15 0 8f

.control
tran 5p 2n
let half = v(vdd)[0] / 2
meas tran t_wlen when v(wlen)=$&half rise=1
meas tran t_wl when v(wl15)=$&half rise=1
let t_wordline_ns = 1e9 * (t_wl - t_wlen)
echo t_wordline_ns = $&t_wordline_ns
rusage time
.endc
.end
