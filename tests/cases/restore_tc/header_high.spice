* Sign-off header at a corner with the resistors high
.param MC_MM_SWITCH=0
.param corner_factor=1
.include parameters_res_high.spice
.temp 0
