* write: write margin of lou_cell

* CELL IN WRITE
Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Xc bl blb wl vdd 0 vdd 0 lou_cell

* BITLINE RAMPS
* Each side is swept by its own source from -1 to 1 while the other rests at 0.
* Below 0 the opposite bitline rises from 0 V, which writes the state that the
* sweep must then overturn, so no nodeset is needed. Above 0 the writing
* bitline falls from VDD to 0 V.
Vside_q side_q 0 0
Vside_qb side_qb 0 0
Bbl bl 0 v = v(vdd) * (1 - max(0, v(side_q))) * (1 + min(0, v(side_qb)))
Bblb blb 0 v = v(vdd) * (1 + min(0, v(side_q))) * (1 - max(0, v(side_qb)))

.control
set num_threads=1
shell rm -f write_meas.log

* Q HIGH, BL FALLS
dc vside_q -1 1 1e-3
let held = -1
let flip = -1
let margin = -1
let split = v(xc.q) - v(xc.qb)
meas dc held find split at=0 >> write_meas.log
meas dc flip when v(xc.q)=v(xc.qb) cross=1 >> write_meas.log
meas dc margin find v(bl) when v(xc.q)=v(xc.qb) cross=1 >> write_meas.log
if held > v(vdd)[0]/2 & flip > 0
  let margin_q = margin
else
  let margin_q = -1
end
set margin_q = $&margin_q

* QB HIGH, BLB FALLS
dc vside_qb -1 1 1e-3
let held = -1
let flip = -1
let margin = -1
let split = v(xc.qb) - v(xc.q)
meas dc held find split at=0 >> write_meas.log
meas dc flip when v(xc.qb)=v(xc.q) cross=1 >> write_meas.log
meas dc margin find v(blb) when v(xc.qb)=v(xc.q) cross=1 >> write_meas.log
if held > v(vdd)[0]/2 & flip > 0
  let margin_qb = margin
else
  let margin_qb = -1
end
set margin_qb = $&margin_qb

* FIGURES
* A side that did not hold its state or never flipped prints no figure.
if $margin_q > 0 & $margin_qb > 0
  let wm = 1e3*min($margin_q, $margin_qb)
  let wm_q = 1e3*$margin_q
  let wm_qb = 1e3*$margin_qb
  echo "wm_q_mv = $&wm_q"
  echo "wm_qb_mv = $&wm_qb"
  echo "wm_mv = $&wm"
else
  echo "write: a side held no state or never flipped ($margin_q, $margin_qb)"
end
rusage time
.endc
.end
