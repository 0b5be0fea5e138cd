Eight inv_1 in a chain, mc subset with each process draw made once per load
.lib models/mc_shared.lib.spice mc_shared
.include case1_chain.sp
.end
