.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_mm_vth0_n*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8 d g s b nmodel l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
* + mulu0 = {1+sw_mm_u0_n*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model nmodel nmos level = 54
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__pfet_01v8 d g s b pmodel l = {l} w = {w}
* + mulu0 = sw_u0_p
+ delvto = {sw_vth0_p+sw_mm_vth0_p*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model pmodel pmos level = 54
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__pfet_01v8_hvt d g s b phvtmodel l = {l} w = {w}
* + mulu0 = sw_u0_phvt
+ delvto = {sw_vth0_phvt+sw_mm_vth0_phvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model phvtmodel pmos level = 54
.ends sky130_fd_pr__pfet_01v8_hvt
