* A2BB2O_1 A1_N TO X WITH A2_N B1 B2 LOW, SLEW 0.122474 NS, LOAD 8.89933 FF
.include models/cells.spice
.temp 25
.param input_slew = 0.122474e-9
.param ramp = {input_slew/0.6}

vpwr vpwr 0 1.8
vgnd vgnd 0 0
va1_n a1_n 0 pulse(0 1.8 100e-12 {ramp} {ramp} 1.5e-9 4e-9)
va2_n a2_n 0 0
vb1 b1 0 0
vb2 b2 0 0
x1 a1_n a2_n b1 b2 vgnd vgnd vpwr vpwr x sky130_fd_sc_hd__a2bb2o_1
cload x 0 8.89933f

.tran 1p 3n 0 1p
.meas tran cell_fall trig v(a1_n) val=0.9 rise=1 targ v(x) val=0.9 fall=1
.meas tran fall_transition trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
.meas tran cell_rise trig v(a1_n) val=0.9 fall=1 targ v(x) val=0.9 rise=1
.meas tran rise_transition trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
