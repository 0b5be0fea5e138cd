a2bb2o_1, kit mc subset
.lib models/mc.lib.spice mc
.include case3_a2bb2o_1.sp
.end
