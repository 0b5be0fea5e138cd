Eight inv_1 in a chain, tt subset with the mismatch switch of tt_mm
.lib models/mm.lib.spice mm
.include case1_chain.sp
.end
