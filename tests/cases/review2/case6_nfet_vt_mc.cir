nfet_01v8 constant-current threshold, kit mc subset
.lib models/mc.lib.spice mc
.include case6_nfet_vt.sp
.end
