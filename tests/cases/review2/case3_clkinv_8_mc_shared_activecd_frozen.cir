clkinv_8, mc_shared with the width draw sw_activecd at zero
.lib models/mc_shared_activecd_frozen.lib.spice mc_shared_activecd_frozen
.include case3_clkinv_8.sp
.end
