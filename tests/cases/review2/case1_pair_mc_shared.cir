Two equal nfet_01v8 and two equal pfet_01v8_hvt, mc subset with each process draw made once per load
.lib models/mc_shared.lib.spice mc_shared
.include case1_pair.sp
.end
