nfet_01v8 drain current, mc subset with one unrelated draw referenced once
.lib models/mc_unrelated_used.lib.spice mc_unrelated_used
.include case6_nfet_id.sp
.end
