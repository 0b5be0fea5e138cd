clkinv_1, kit ss parameter file
.lib models/ss.lib.spice ss
.include case2_clkinv_1.sp
.end
