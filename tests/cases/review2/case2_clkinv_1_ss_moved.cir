clkinv_1, ss parameter file with nfet_01v8 vth0 moved by +10 mV
.lib models/ss_moved.lib.spice ss_moved
.include case2_clkinv_1.sp
.end
