clkinv_8, mc subset with each process draw made once per load
.lib models/mc_shared.lib.spice mc_shared
.include case3_clkinv_8.sp
.end
