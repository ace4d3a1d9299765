* sense enable: lou_ctrl raises SAE from the clock's rising edge in a read
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* A read (CENL low, WENL high) from the idle state; CLK rises at 1 ns.
VIN_CLK in_clk 0 PWL(0 0 0.95n 0 1.05n {vdd})
VIN_HIGH in_high 0 {vdd}
XBCLK clk in_clk vdrv 0 sg13g2_buf_2
XBCEN cenl 0 vdrv 0 sg13g2_buf_2
XBWEN wenl in_high vdrv 0 sg13g2_buf_2
XDUT clk cenl wenl le pchb wlen we sae qle vdd 0 lou_ctrl

* LOAD
* SAE drives the four amplifiers and 60 um of wire; the other lines carry the
* macro's wire estimates.
VDL dl 0 {vdd}
VDLB dlb 0 {vdd}
XSA0 dl dlb pchb we sae so0 vdd 0 lou_sa
XSA1 dl dlb pchb we sae so1 vdd 0 lou_sa
XSA2 dl dlb pchb we sae so2 vdd 0 lou_sa
XSA3 dl dlb pchb we sae so3 vdd 0 lou_sa
CSAE sae 0 12f
CPCHB pchb 0 12f
CWE we 0 12f
CQLE qle 0 12f
CWLEN wlen 0 6f
CLE le 0 8f

.control
tran 5p 4n
let half = v(vdd)[0] / 2
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_sae when v(sae)=$&half rise=1
let t_clk_sae_ns = 1e9 * (t_sae - t_clk)
echo t_clk_sae_ns = $&t_clk_sae_ns
rusage time
.endc
.end
