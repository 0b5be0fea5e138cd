* TWO EQUAL DEVICES OF EACH TYPE
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vnfet_first nfet_first 0 1.8
vnfet_second nfet_second 0 1.8
vpfet_first pfet_first 0 0
vpfet_second pfet_second 0 0
xnfet_first nfet_first vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnfet_second nfet_second vpwr vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpfet_first pfet_first vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xpfet_second pfet_second vgnd vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vsweep sweep 0 0

.dc vsweep 0 1 1
.meas dc nfet_first_id find i(vnfet_first) at=1
.meas dc nfet_second_id find i(vnfet_second) at=1
.meas dc pfet_first_id find i(vpfet_first) at=1
.meas dc pfet_second_id find i(vpfet_second) at=1
