* amplifier: lou_sa resolves SO from a 100 mV split between DL and DLB
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* Precharge ends at 0.2 ns and SAE rises at 1.2 ns, as in a read. DL stays at VDD and
* DLB sits 100 mV below it, the side of a stored 1.
VIN_PCHB in_pchb 0 PWL(0 0 0.15n 0 0.25n {vdd})
VIN_SAE in_sae 0 PWL(0 0 1.15n 0 1.25n {vdd})
XBP pchb in_pchb vdrv 0 sg13g2_buf_4
XBSAE sae in_sae vdrv 0 sg13g2_buf_4
VDL dl 0 {vdd}
VDLB dlb 0 {vdd - 0.1}
XDUT dl dlb pchb 0 sae so vdd 0 lou_sa

* LOAD
* the output latch, closed, and its Q load as in the macro
XOUT so 0 q vdd 0 lou_dout
XLQ load q vdrv 0 sg13g2_buf_4
CQ q 0 20f

.control
tran 5p 3n
let half = v(vdd)[0] / 2
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_so when v(so)=$&half rise=1
let t_resolve_ns = 1e9 * (t_so - t_sae)
echo t_resolve_ns = $&t_resolve_ns
rusage time
.endc
.end
