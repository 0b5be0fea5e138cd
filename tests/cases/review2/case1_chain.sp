* INVERTER CHAIN
.include models/cells.spice
.temp 25
.param input_slew = 50e-12

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vin n0 0 pwl(0 0 100e-12 0 {100e-12 + input_slew/0.6} 1.8)
x1 n0 vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__inv_1
x2 n1 vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__inv_1
x3 n2 vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__inv_1
x4 n3 vgnd vgnd vpwr vpwr n4 sky130_fd_sc_hd__inv_1
x5 n4 vgnd vgnd vpwr vpwr n5 sky130_fd_sc_hd__inv_1
x6 n5 vgnd vgnd vpwr vpwr n6 sky130_fd_sc_hd__inv_1
x7 n6 vgnd vgnd vpwr vpwr n7 sky130_fd_sc_hd__inv_1
x8 n7 vgnd vgnd vpwr vpwr n8 sky130_fd_sc_hd__inv_1
cload n8 0 5f

.tran 1p 1.2n 0 1p
.meas tran stage1 trig v(n0) val=0.9 rise=1 targ v(n1) val=0.9 fall=1
.meas tran stage2 trig v(n1) val=0.9 fall=1 targ v(n2) val=0.9 rise=1
.meas tran stage3 trig v(n2) val=0.9 rise=1 targ v(n3) val=0.9 fall=1
.meas tran stage4 trig v(n3) val=0.9 fall=1 targ v(n4) val=0.9 rise=1
.meas tran stage5 trig v(n4) val=0.9 rise=1 targ v(n5) val=0.9 fall=1
.meas tran stage6 trig v(n5) val=0.9 fall=1 targ v(n6) val=0.9 rise=1
.meas tran stage7 trig v(n6) val=0.9 rise=1 targ v(n7) val=0.9 fall=1
.meas tran stage8 trig v(n7) val=0.9 fall=1 targ v(n8) val=0.9 rise=1
.meas tran path trig v(n0) val=0.9 rise=1 targ v(n8) val=0.9 rise=1
