a2bb2o_1, mc subset with the width draw sw_activecd at zero
.lib models/mc_activecd_frozen.lib.spice mc_activecd_frozen
.include case3_a2bb2o_1.sp
.end
