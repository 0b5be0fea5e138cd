* NFET_01V8 W 10 UM L 0.25 UM, THRESHOLD AT 100 NA X W/L AND VDS = 50 MV
.temp 25

vdrain drain 0 0.05
vgate gate 0 0
xnfet drain gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25

* The 0.1 mV step keeps the linear interpolation of the current well below 0.01 mV.
.dc vgate 0.2 0.8 0.1m
.meas dc threshold find v(gate) when i(vdrain)=-4u
