* retention: hold butterflies of lou_cell at lowered supplies

* CELL IN HOLD
* Wordline low, bitlines and n-well at the lowered supply, as in a standby
* array whose whole supply is lowered.
Vdd vdd 0 {vdd}
Xc vdd vdd 0 vdd 0 vdd 0 lou_cell

* NODE FORCING
* Each storage node is driven through a resistor that is altered between
* 10 mohm (forced) and 1 Tohm (free), so one instance gives both curves.
Vq force_q 0 0
Rq force_q xc.q 1e12
Vqb force_qb 0 0
Rqb force_qb xc.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f retention_grid.txt retention_q.dat retention_qb.dat

* SUPPLY GRID
* 30 to 700 mV in 10 mV steps, written first so that the post can tell a
* complete set of butterflies from a cut one.
let supplies = 0.03 + 0.01*vector(68)
echo $&supplies > retention_grid.txt

* BUTTERFLIES
* The sweeps run 10 % past both rails so that the stable points lie inside the curves.
let index = 0
while index < length(supplies)
  let supply = supplies[index]
  let low = -0.1*supply
  let high = 1.1*supply
  let step = supply/100
  set supply = $&supply low = $&low high = $&high step = $&step
  alter vdd dc = $supply

  alter rqb 1e12
  alter rq 1e-2
  dc vq $low $high $step
  wrdata retention_q.dat v(xc.q) v(xc.qb) v(vdd)

  alter rq 1e12
  alter rqb 1e-2
  dc vqb $low $high $step
  wrdata retention_qb.dat v(xc.q) v(xc.qb) v(vdd)

  let index = index + 1
end
rusage time
.endc
.end
