.include $ROOT/cells/lou_col.sp
.include $ROOT/cells/lou_bit.sp
.include $ROOT/cells/louram.sp

* SUPPLIES
* The drivers and the Q loads have their own supply, so VDDM carries the macro's current alone.
VDDM vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* INPUT DRIVERS
XBCLK clk in_clk vdrv 0 sg13g2_buf_2
XBCEN cen in_cen vdrv 0 sg13g2_buf_2
XBWEN wen in_wen vdrv 0 sg13g2_buf_2
XBA0 a0 in_a0 vdrv 0 sg13g2_buf_2
XBA1 a1 in_a1 vdrv 0 sg13g2_buf_2
XBA2 a2 in_a2 vdrv 0 sg13g2_buf_2
XBA3 a3 in_a3 vdrv 0 sg13g2_buf_2
XBA4 a4 in_a4 vdrv 0 sg13g2_buf_2
XBA5 a5 in_a5 vdrv 0 sg13g2_buf_2
XBD0 d0 in_d0 vdrv 0 sg13g2_buf_2
XBD1 d1 in_d1 vdrv 0 sg13g2_buf_2
XBD2 d2 in_d2 vdrv 0 sg13g2_buf_2
XBD3 d3 in_d3 vdrv 0 sg13g2_buf_2

* MACRO
XDUT clk cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 louram

* OUTPUT LOADS
* a kit buf_4 input and 20 fF on every Q
XLQ0 load0 q0 vdrv 0 sg13g2_buf_4
XLQ1 load1 q1 vdrv 0 sg13g2_buf_4
XLQ2 load2 q2 vdrv 0 sg13g2_buf_4
XLQ3 load3 q3 vdrv 0 sg13g2_buf_4
CQ0 q0 0 20f
CQ1 q1 0 20f
CQ2 q2 0 20f
CQ3 q3 0 20f
