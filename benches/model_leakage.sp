* model leakage: standby current of each block in the macro's idle state
* signoff's netlist supplies every leaf block, lou_col.sp the column above lou_cell and lou_pre.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/lou_col.sp

* LEVELS
* The idle state of the standby bench: CLK low, CEN and WEN high, A and D low. The
* inputs a block takes from another block sit at their idle levels: LE high, PCHB,
* WLEN, WE, SAE and QLE low, CS0 high and the other selects low.
VHIGH high 0 {vdd}

* BLOCKS
* One supply for each block, so each current is read alone. The counts are in
* measure/model.py.
VLATCH0 s_latch0 0 {vdd}
VLATCH1 s_latch1 0 {vdd}
VCTRL s_ctrl 0 {vdd}
VROW s_row 0 {vdd}
VCOLDEC s_coldec 0 {vdd}
VSLICE s_slice 0 {vdd}
VCOLON s_colon 0 {vdd}
VCOLOFF s_coloff 0 {vdd}
VDOUT s_dout 0 {vdd}

XLATCH0 0 high l0q l0qb s_latch0 0 lou_latch
XLATCH1 high high l1q l1qb s_latch1 0 lou_latch
XCTRL 0 high high le pchb wlen we sae qle s_ctrl 0 lou_ctrl
XROW 0 high 0 high 0 high 0 high 0 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 s_row 0 lou_rowdec
XCOLDEC 0 high 0 high c0 c1 c2 c3 cb0 cb1 cb2 cb3 s_coldec 0 lou_coldec
XSLICE sbl sblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high sdl sdlb 0 0 0 sso s_slice 0 lou_slice
XCOLON nbl nblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high 0 ndl ndlb s_colon 0 lou_col
XCOLOFF fbl fblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high fdl fdlb s_coloff 0 lou_col
XDOUT 0 0 dq s_dout 0 lou_dout

* The supplies deliver current, so their currents are negated. The run starts from an operating point in which some cells may sit at their
* balance point, so the currents are averaged over the last 20 ns of 40.
.option noopiter gminfactor=100

.control
save i(vlatch0) i(vlatch1) i(vctrl) i(vrow) i(vcoldec) i(vslice) i(vcolon) i(vcoloff) i(vdout)
* Steps of at most 50 ps: at ff and 125 C a cell of the selected column, starting
* between its states, stopped the run with a time step too small at 100 ps.
tran 100p 40n 0 50p
meas tran i_latch0 avg i(vlatch0) from=20n to=40n
meas tran i_latch1 avg i(vlatch1) from=20n to=40n
meas tran i_ctrl avg i(vctrl) from=20n to=40n
meas tran i_row avg i(vrow) from=20n to=40n
meas tran i_coldec avg i(vcoldec) from=20n to=40n
meas tran i_slice avg i(vslice) from=20n to=40n
meas tran i_colon avg i(vcolon) from=20n to=40n
meas tran i_coloff avg i(vcoloff) from=20n to=40n
meas tran i_dout avg i(vdout) from=20n to=40n
let i_latch0_ua = -1e6 * i_latch0
echo leak_latch0_ua = $&i_latch0_ua
let i_latch1_ua = -1e6 * i_latch1
echo leak_latch1_ua = $&i_latch1_ua
let i_ctrl_ua = -1e6 * i_ctrl
echo leak_ctrl_ua = $&i_ctrl_ua
let i_row_ua = -1e6 * i_row
echo leak_rowdec_ua = $&i_row_ua
let i_coldec_ua = -1e6 * i_coldec
echo leak_coldec_ua = $&i_coldec_ua
let i_slice_ua = -1e6 * i_slice
echo leak_slice_ua = $&i_slice_ua
let i_colon_ua = -1e6 * i_colon
echo leak_col_selected_ua = $&i_colon_ua
let i_coloff_ua = -1e6 * i_coloff
echo leak_col_ua = $&i_coloff_ua
let i_dout_ua = -1e6 * i_dout
echo leak_dout_ua = $&i_dout_ua
rusage time
.endc
.end
