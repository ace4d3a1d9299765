* capture: lou_latch takes A0 while LE is high and holds it once LE falls
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* D rises at 0.2 ns with the latch open; LE falls at 1.0 ns and D falls at 1.2 ns,
* the hold limit after the clock.
VIN_D in_d 0 PWL(0 0 0.15n 0 0.25n {vdd} 1.15n {vdd} 1.25n 0)
VIN_LE in_le 0 PWL(0 {vdd} 0.95n {vdd} 1.05n 0)
XBD d in_d vdrv 0 sg13g2_buf_2
XBLE le in_le vdrv 0 sg13g2_buf_4
XDUT d le q qb vdd 0 lou_latch

* LOAD
* the column decoder's A0 inputs and 40 um of wire on each output
XDEC q qb 0 vdd cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 vdd 0 lou_coldec
CQ q 0 8f
CQB qb 0 8f

.control
tran 5p 3n
let half = v(vdd)[0] / 2
meas tran t_d when v(d)=$&half rise=1
meas tran t_q when v(q)=$&half rise=1
let t_capture_ns = 1e9 * (t_q - t_d)
echo t_capture_ns = $&t_capture_ns
* Q must still hold the 1 at the end, after D has fallen behind the closed latch.
let q_end = v(q)[length(v(q)) - 1]
if q_end > v(vdd)[0] / 2
  echo q_held = 1
else
  echo q_held = 0
end
rusage time
.endc
.end
