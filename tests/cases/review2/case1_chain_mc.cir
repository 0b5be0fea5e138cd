Eight inv_1 in a chain, kit mc subset
.lib models/mc.lib.spice mc
.include case1_chain.sp
.end
