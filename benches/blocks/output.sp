* output: lou_dout passes a resolved SO to Q once QLE opens
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* A first QLE pulse loads the 0 that SO idles at, then SO resolves high with the
* latch closed, and QLE opens again at 2.2 ns.
VIN_QLE in_qle 0 PWL(0 0 0.15n 0 0.25n {vdd} 0.95n {vdd} 1.05n 0 2.15n 0 2.25n {vdd})
VIN_SO in_so 0 PWL(0 0 1.35n 0 1.45n {vdd})
XBQ qle in_qle vdrv 0 sg13g2_buf_4
XBS so in_so vdrv 0 sg13g2_buf_2
XDUT so qle q vdd 0 lou_dout

* LOAD
* a kit buf_4 input and 20 fF, as on every Q of the macro
XLQ load q vdrv 0 sg13g2_buf_4
CQ q 0 20f

.control
tran 5p 4n
let half = v(vdd)[0] / 2
meas tran t_qle when v(qle)=$&half rise=2
meas tran t_q when v(q)=$&half rise=1
let t_qle_q_ns = 1e9 * (t_q - t_qle)
echo t_qle_q_ns = $&t_qle_q_ns
rusage time
.endc
.end
