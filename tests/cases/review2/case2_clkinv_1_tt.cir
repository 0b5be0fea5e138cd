clkinv_1, kit tt section
.lib models/tt.lib.spice tt
.include case2_clkinv_1.sp
.end
