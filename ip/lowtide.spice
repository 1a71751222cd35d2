* Lowtide top level

.include lt_core.spice
.include lt_vout.spice
.include lt_amp.spice
.include lt_trim.spice
.include lt_start.spice
.include lt_ctrl.spice

.subckt lowtide vdd vss vdd_start vss_start vref cal trim0 trim1 trim2 trim3 trim4 cmp core_ok
Xcore vdd vss vg va vb vref vbe lt_core
Xvout vbe vss lt_vout
Xamp vdd vss va vb vg nbias itp itn cal cal_b aout lt_amp
Xtrim vdd vss vg va vb t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b itp itn cal lt_trim
Xstart vdd_start vss_start vg nbias lt_start
Xctrl vdd vss cal trim0 trim1 trim2 trim3 trim4 cal_b t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b aout vg nbias cmp core_ok lt_ctrl
.ends lowtide
