o311ai_2 C1 to Y with B1 high, every A1 A2 A3 state that lets C1 control Y
* Y = !((A1 | A2 | A3) & B1 & C1), so C1 rising makes Y fall.
* Slew 0.122474 ns and load 6.419012 fF are the middle entries of the kit's grids.
.lib models/tt.lib.spice tt
.include models/cells.spice
.temp 25
.param input_slew = 0.122474e-9
.param ramp = {input_slew/0.6}
.param a1_level = 1 a2_level = 1 a3_level = 1

vpwr vpwr 0 1.8
vgnd vgnd 0 0
va1 a1 0 {1.8*a1_level}
va2 a2 0 {1.8*a2_level}
va3 a3 0 {1.8*a3_level}
vb1 b1 0 1.8
vc1 c1 0 pulse(0 1.8 100e-12 {ramp} {ramp} 1.2e-9 4e-9)
x1 a1 a2 a3 b1 c1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__o311ai_2
cload y 0 6.419012f

.tran 1p 2.6n 0 1p
.meas tran cell_fall trig v(c1) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.meas tran cell_rise trig v(c1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1

.control
compose a1_states values 1 0 0 1 1 0 1
compose a2_states values 0 1 0 1 0 1 1
compose a3_states values 0 0 1 0 1 1 1
let index = 0
while index < 7
  let a1 = a1_states[index]
  let a2 = a2_states[index]
  let a3 = a3_states[index]
  echo "state $&a1 $&a2 $&a3"
  alterparam a1_level = $&a1
  alterparam a2_level = $&a2
  alterparam a3_level = $&a3
  reset
  run
  destroy all
  let index = index + 1
end
quit
.endc
.end
