* sense offset: DC offset of lou_sa alone, with its real data-line and output loads
* Run by measure/sense.py, which sets signoff's SIGNOFF_HEADER and SIGNOFF_NETLIST.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The data lines are forced from a common level 60 mV below VDD, split by Vdif,
* which is the only source the sweep moves. PCHB, SAE and QLE are high.
VDD vdd 0 {vdd}
Vcm cm 0 {vdd - 0.06}
Vdif dif 0 0
Edl dl cm dif 0 0.5
Edlb dlb cm dif 0 -0.5

XSA dl dlb vdd 0 vdd so vdd 0 lou_sa

* data-line load: wire, four mux legs with column 0 selected, write driver off
Cdl dl 0 6f
Cdlb dlb 0 6f
XPRE0 bl0 blb0 vdd vdd 0 dl dlb vdd 0 lou_pre
XPRE1 bl1 blb1 vdd 0 vdd dl dlb vdd 0 lou_pre
XPRE2 bl2 blb2 vdd 0 vdd dl dlb vdd 0 lou_pre
XPRE3 bl3 blb3 vdd 0 vdd dl dlb vdd 0 lou_pre
Cbl0 bl0 0 12f
Cblb0 blb0 0 12f
Cbl1 bl1 0 12f
Cblb1 blb1 0 12f
Cbl2 bl2 0 12f
Cblb2 blb2 0 12f
Cbl3 bl3 0 12f
Cblb3 blb3 0 12f
XWDRV 0 0 dl dlb vdd 0 lou_wdrv

* sense-output load: wire and the output latch, open
Cso so 0 3f
XDOUT so vdd q vdd 0 lou_dout

.control
save v(vdd) v(so)
* A failed meas keeps an old value, so the result starts out of range and is
* printed only when SO crosses VDD/2 rising and reaches both rails.
dc Vdif -0.15 0.15 0.001
let rail = v(vdd)[0]
let half = rail / 2
let offset_volts = 1
meas dc offset_volts when v(so)=$&half rise=1
let so_low = v(so)[0]
let so_high = v(so)[length(v(so)) - 1]
if abs(offset_volts) < 0.15 & so_low < 0.1 * rail & so_high > 0.9 * rail
  let offset_mv = 1000 * offset_volts
  echo offset_mv = $&offset_mv
else
  echo "sense offset: SO never crosses VDD/2 rising between the rails"
end
rusage time
.endc
.end
