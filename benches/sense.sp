* sense: data-line split at SAE on column 15, and the amplifier's offset
.include $ROOT/benches/macro.inc
.include $ROOT/benches/sense_offset.inc

* SHORT READ
* Row 15, column 15 holds a 1 from the start, and the rising edge at 1 ns reads
* address 63, so DL stays high and DLB falls. The operating point is the precharged
* idle state, so no idle cycle is simulated ahead of the edge.
VIN_CLK in_clk 0 PWL(0 0 0.95n 0 1.05n {vdd})
VIN_CEN in_cen 0 0
VIN_WEN in_wen 0 {vdd}
VIN_A0 in_a0 0 {vdd}
VIN_A1 in_a1 0 {vdd}
VIN_A2 in_a2 0 {vdd}
VIN_A3 in_a3 0 {vdd}
VIN_A4 in_a4 0 {vdd}
VIN_A5 in_a5 0 {vdd}
VIN_D0 in_d0 0 0
VIN_D1 in_d1 0 0
VIN_D2 in_d2 0 0
VIN_D3 in_d3 0 0
.ic v(xdut.xbit3.xslice.xcol.xc15.q)={vdd} v(xdut.xbit3.xslice.xcol.xc15.qb)=0

.control
save v(vdd) v(xdut.sae) v(xdut.xbit3.dl) v(xdut.xbit3.dlb) v(xdut.xbit3.bl3) v(xdut.xbit3.blb3) v(so_off) v(half_off) v(vdd_off)
tran 50p 5n

* SPLIT AT SAE
let half = v(vdd)[0] / 2
let t_sae = -1
meas tran t_sae when v(xdut.sae)=$&half rise=1
if t_sae < 1n
  echo "sense: SAE never rose after the clock edge"
  quit 1
end
meas tran dl_sae find v(xdut.xbit3.dl) at=$&t_sae
meas tran dlb_sae find v(xdut.xbit3.dlb) at=$&t_sae
meas tran bl_sae find v(xdut.xbit3.bl3) at=$&t_sae
meas tran blb_sae find v(xdut.xbit3.blb3) at=$&t_sae
let split_mv = 1000 * (dl_sae - dlb_sae)
let bl_split_mv = 1000 * (bl_sae - blb_sae)
echo split_mv = $&split_mv
echo bl_split_mv = $&bl_split_mv
set split_keep = "$&split_mv"

* OFFSET
* The macro and its drivers are switched off and the separate amplifier powered, so
* the DC sweep solves the amplifier alone. The sweep opens a new plot, so the split
* is carried over in a variable.
let vdd_keep = v(vdd)[0]
alter VDDM dc=0
alter VDRV dc=0
alter Vdd_off dc=$&vdd_keep
.include $ROOT/benches/sense_offset.control
let offset_per_split = offset_mv_off / $split_keep
echo offset_per_split = $&offset_per_split
rusage time
.endc
.end
