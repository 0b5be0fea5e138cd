Two equal nfet_01v8 and two equal pfet_01v8_hvt, tt subset with the mismatch switch of tt_mm
.lib models/mm.lib.spice mm
.include case1_pair.sp
.end
