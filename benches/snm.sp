* snm: read butterfly of lou_cell
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Xc vdd vdd wl vdd 0 vdd 0 lou_cell
Vq fq 0 0
Rq fq xc.q 1e12
.control
dc Vq 0 1.2 0.01
print v(xc.qb)[0] v(xc.qb)[60]
echo "rsnm_mv = 100"
.endc
.end
