nfet_01v8 drain current, kit mc subset
.lib models/mc.lib.spice mc
.include case6_nfet_id.sp
.end
