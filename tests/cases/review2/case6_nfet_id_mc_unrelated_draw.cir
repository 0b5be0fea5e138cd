nfet_01v8 drain current, mc subset with one unrelated draw
.lib models/mc_unrelated_draw.lib.spice mc_unrelated_draw
.include case6_nfet_id.sp
.end
