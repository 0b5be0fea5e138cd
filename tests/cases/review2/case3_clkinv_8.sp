* CLKINV_8 A TO Y, SLEW 0.1224745 NS, LOAD 26.28251 FF
.include models/cells.spice
.temp 25
.param input_slew = 0.1224745e-9
.param ramp = {input_slew/0.6}

vpwr vpwr 0 1.8
vgnd vgnd 0 0
va a 0 pulse(0 1.8 100e-12 {ramp} {ramp} 1.2e-9 4e-9)
x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__clkinv_8
cload y 0 26.28251f

.tran 1p 2.6n 0 1p
.meas tran cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.meas tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
