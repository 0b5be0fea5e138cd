nfet_01v8 drain current, full mc section of the kit
.include models/kit_mc.spice
.include case6_nfet_id.sp
.end
