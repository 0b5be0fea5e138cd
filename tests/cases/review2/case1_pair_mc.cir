Two equal nfet_01v8 and two equal pfet_01v8_hvt, kit mc subset
.lib models/mc.lib.spice mc
.include case1_pair.sp
.end
