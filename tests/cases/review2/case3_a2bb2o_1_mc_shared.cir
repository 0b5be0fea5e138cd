a2bb2o_1, mc subset with each process draw made once per load
.lib models/mc_shared.lib.spice mc_shared
.include case3_a2bb2o_1.sp
.end
