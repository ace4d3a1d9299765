* sense amplifier offset, standalone at tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lou_sa.sp
.include ../cells/lou_pre.sp
.include ../cells/lou_wdrv.sp
.include ../cells/lou_dout.sp
.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4
.include sense_offset.inc

.control
set num_threads=1
.include sense_offset.control
rusage time
.endc
.end
