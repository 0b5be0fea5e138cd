nfet_01v8 constant-current threshold, mc subset with one unrelated draw referenced once
.lib models/mc_unrelated_used.lib.spice mc_unrelated_used
.include case6_nfet_vt.sp
.end
