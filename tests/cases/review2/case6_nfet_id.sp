* NFET_01V8 W 10 UM L 0.25 UM, DRAIN CURRENT AT VGS = VDS = 1.8 V
.temp 25

vdrain drain 0 1.8
vgate gate 0 1.8
xnfet drain gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25

.dc vgate 1.7 1.8 0.1
.meas dc drain_current find i(vdrain) at=1.8
