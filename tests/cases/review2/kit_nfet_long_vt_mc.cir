nfet_01v8 W 10 um L 10 um constant-current threshold, kit mc subset
.lib models/mc.lib.spice mc
.temp 25

vdrain drain 0 0.05
vgate gate 0 0
xnfet drain gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10

.dc vgate 0.2 0.8 0.1m
.meas dc threshold find v(gate) when i(vdrain)=-100n
.end
