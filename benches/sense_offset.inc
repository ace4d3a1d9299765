* SEPARATE AMPLIFIER FOR THE OFFSET
* The data lines are forced from a common level 60 mV below VDD, split by
* Vdif_off, which is the only source the offset sweep moves.
* The amplifier rests unpowered while the whole macro runs, and the control section
* raises Vdd_off before the sweep. Powered at zero split, its two high-gain stages
* sat at their trip point and the macro's operating point failed to converge in 12 of
* 150 mismatch samples.
Vdd_off vdd_off 0 0
Bhalf_off half_off 0 V = v(vdd_off) / 2
Bcm_off cm_off 0 V = max(v(vdd_off) - 0.06, 0)
Vdif_off dif_off 0 0
Edl_off dl_off cm_off dif_off 0 0.5
Edlb_off dlb_off cm_off dif_off 0 -0.5
Vpchb_off pchb_off vdd_off 0
Vsae_off sae_off vdd_off 0
Vqle_off qle_off vdd_off 0
Vcs_off cs_off vdd_off 0
Vcsb_off csb_off 0 0

XSAOFF dl_off dlb_off pchb_off sae_off so_off vdd_off 0 lou_sa

* data-line load: wire, four mux legs with column 0 selected, write driver off
Cdl_off dl_off 0 6f
Cdlb_off dlb_off 0 6f
XPREOFF0 bl0_off blb0_off pchb_off cs_off csb_off dl_off dlb_off vdd_off 0 lou_pre
XPREOFF1 bl1_off blb1_off pchb_off 0 vdd_off dl_off dlb_off vdd_off 0 lou_pre
XPREOFF2 bl2_off blb2_off pchb_off 0 vdd_off dl_off dlb_off vdd_off 0 lou_pre
XPREOFF3 bl3_off blb3_off pchb_off 0 vdd_off dl_off dlb_off vdd_off 0 lou_pre
Cbl0_off bl0_off 0 12f
Cblb0_off blb0_off 0 12f
Cbl1_off bl1_off 0 12f
Cblb1_off blb1_off 0 12f
Cbl2_off bl2_off 0 12f
Cblb2_off blb2_off 0 12f
Cbl3_off bl3_off 0 12f
Cblb3_off blb3_off 0 12f
XWDRVOFF 0 0 dl_off dlb_off vdd_off 0 lou_wdrv

* sense-output load: wire and the output latch, open
Cso_off so_off 0 3f
XDOUTOFF so_off qle_off q_off vdd_off 0 lou_dout
