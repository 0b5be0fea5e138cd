clkinv_8, kit mc subset
.lib models/mc.lib.spice mc
.include case3_clkinv_8.sp
.end
