* select: lou_coldec raises CS1 when A0 rises with A1 low
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

VIN_A0 in_a0 0 PWL(0 0 0.15n 0 0.25n {vdd})
XBA0 a0 in_a0 vdrv 0 sg13g2_buf_2
XBA0B a0b a0 vdrv 0 sg13g2_inv_2
XBA1 a1 0 vdrv 0 sg13g2_buf_2
XBA1B a1b a1 vdrv 0 sg13g2_inv_2
XDUT a0 a0b a1 a1b cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 vdd 0 lou_coldec

* LOAD
* CS1 and CSB1 drive a mux leg in each of the four groups, over 50 um of wire
XLEG0 bl0 blb0 vdd cs1 csb1 dl0 dlb0 vdd 0 lou_pre
XLEG1 bl1 blb1 vdd cs1 csb1 dl1 dlb1 vdd 0 lou_pre
XLEG2 bl2 blb2 vdd cs1 csb1 dl2 dlb2 vdd 0 lou_pre
XLEG3 bl3 blb3 vdd cs1 csb1 dl3 dlb3 vdd 0 lou_pre
CCS1 cs1 0 10f
CCSB1 csb1 0 10f

.control
tran 5p 2n
let half = v(vdd)[0] / 2
meas tran t_a0 when v(a0)=$&half rise=1
meas tran t_cs when v(cs1)=$&half rise=1
let t_select_ns = 1e9 * (t_cs - t_a0)
echo t_select_ns = $&t_select_ns
rusage time
.endc
.end
