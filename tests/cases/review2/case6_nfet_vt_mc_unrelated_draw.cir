nfet_01v8 constant-current threshold, mc subset with one unrelated draw
.lib models/mc_unrelated_draw.lib.spice mc_unrelated_draw
.include case6_nfet_vt.sp
.end
