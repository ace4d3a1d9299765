* slice: write and read of row 15 through the slice's own write driver and amplifier

* SUPPLIES
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* CONTROLS
* Four 10 ns cycles: write 1, read, write 0, read. Each cycle precharges while its
* clock is low, then PCHB rises, the wordline opens 0.3 ns later, and in a read SAE
* follows 1.2 ns after the wordline, as lou_ctrl times them at the slow corner.
VIN_PCHB in_pchb 0 PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd}
+ 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd}
+ 39.95n {vdd} 40.05n 0)
VIN_WL in_wl 0 PWL(0 0 5.25n 0 5.35n {vdd} 9.75n {vdd} 9.85n 0 15.25n 0 15.35n {vdd}
+ 19.75n {vdd} 19.85n 0 25.25n 0 25.35n {vdd} 29.75n {vdd} 29.85n 0 35.25n 0 35.35n {vdd}
+ 39.75n {vdd} 39.85n 0)
VIN_WE in_we 0 PWL(0 0 5.25n 0 5.35n {vdd} 9.75n {vdd} 9.85n 0 25.25n 0 25.35n {vdd}
+ 29.75n {vdd} 29.85n 0)
VIN_SAE in_sae 0 PWL(0 0 16.45n 0 16.55n {vdd} 19.75n {vdd} 19.85n 0 36.45n 0 36.55n {vdd}
+ 39.75n {vdd} 39.85n 0)
VIN_D in_d 0 PWL(0 {vdd} 20.05n {vdd} 20.15n 0)
VIN_CS in_cs 0 {vdd}
XBPCHB pchb in_pchb vdrv 0 sg13g2_buf_4
XBWL wl15 in_wl vdrv 0 sg13g2_buf_4
XBWE we in_we vdrv 0 sg13g2_buf_4
XBSAE sae in_sae vdrv 0 sg13g2_buf_4
XBD d in_d vdrv 0 sg13g2_buf_2
XBCS cs in_cs vdrv 0 sg13g2_buf_2
XBCSB csb cs vdrv 0 sg13g2_inv_2

* SLICE
* Rows 0 to 14 are held closed by their drivers, here the supply's ground.
XDUT bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pchb cs csb dl dlb d we sae so vdd 0 lou_slice

* LOADS
* The other three mux legs of the group, deselected, with their bitlines; the
* output latch on SO.
XLEG1 bl1 blb1 pchb 0 vdd dl dlb vdd 0 lou_pre
XLEG2 bl2 blb2 pchb 0 vdd dl dlb vdd 0 lou_pre
XLEG3 bl3 blb3 pchb 0 vdd dl dlb vdd 0 lou_pre
CBL1 bl1 0 12f
CBLB1 blb1 0 12f
CBL2 bl2 0 12f
CBLB2 blb2 0 12f
CBL3 bl3 0 12f
CBLB3 blb3 0 12f
XOUT so 0 q vdd 0 lou_dout

.control
save v(vdd) v(dl) v(dlb) v(sae) v(so)
tran 20p 40n

* READS
* The first read must give a 1 and the second a 0. A read that never sensed, or
* sensed the wrong way, leaves its bit out, and a failed measure keeps its value,
* so every one starts out of range.
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let t_one = -1
let t_zero = -1
meas tran t_one when v(sae)=$&half rise=1 from=15n
meas tran t_zero when v(sae)=$&half rise=1 from=35n
let dl_one = 0
let dlb_one = 0
let dl_zero = 0
let dlb_zero = 0
let so_one = -1
let so_zero = 10
meas tran dl_one find v(dl) at=$&t_one
meas tran dlb_one find v(dlb) at=$&t_one
meas tran so_one find v(so) at=19.7n
meas tran dl_zero find v(dl) at=$&t_zero
meas tran dlb_zero find v(dlb) at=$&t_zero
meas tran so_zero find v(so) at=39.7n
let bits = 0
if t_one > 15n & so_one > high & dl_one > dlb_one
  let bits = bits + 1
end
if t_zero > 35n & so_zero < low & dlb_zero > dl_zero
  let bits = bits + 1
end
let split_mv = 1000 * min(abs(dl_one - dlb_one), abs(dlb_zero - dl_zero))
echo bits_ok = $&bits
echo split_mv = $&split_mv

* SENSE DELAY
* SAE to SO at half supply in the read of the 1, printed only when it fired.
let t_so = -1
meas tran t_so when v(so)=$&half rise=1 from=$&t_one
if t_one > 15n & t_so > t_one
  let sense_ns = 1e9 * (t_so - t_one)
  echo sense_ns = $&sense_ns
end
rusage time
.endc
.end
