* snm: read butterfly of lou_cell

* CELL IN READ
* Wordline high and both bitlines clamped at VDD, as the cell sees them at the
* start of a read before the bitline moves.
Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Xc vdd vdd wl vdd 0 vdd 0 lou_cell

* NODE FORCING
* One instance gives both half-cell curves. Each storage node is driven through
* a resistor that is altered between 10 mohm (forced) and 1 Tohm (free).
Vq force_q 0 0
Rq force_q xc.q 1e12
Vqb force_qb 0 0
Rqb force_qb xc.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f snm_q.dat snm_qb.dat

* The sweeps run 10 % past both rails so that the stable points lie inside the curves.
op
let supply = v(vdd)
let low = -0.1*supply
let high = 1.1*supply
let step = supply/400
set low = $&low high = $&high step = $&step

alter rq 1e-2
dc vq $low $high $step
wrdata snm_q.dat v(xc.q) v(xc.qb) v(vdd)

alter rq 1e12
alter rqb 1e-2
dc vqb $low $high $step
wrdata snm_qb.dat v(xc.q) v(xc.qb) v(vdd)
rusage time
.endc
.end
