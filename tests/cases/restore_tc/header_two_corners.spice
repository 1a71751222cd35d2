* Sign-off header that includes two resistor corners
.param corner_factor=1
.include parameters_res_high.spice
.include parameters_res_low.spice
