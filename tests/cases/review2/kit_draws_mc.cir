Values of the kit's process parameters in the mc subset
* Each source reads one parameter. Two sources read sw_polycd to show that
* every reference of a drawn parameter gets its own draw.
.lib models/mc.lib.spice mc

vpolycd_first polycd_first 0 {sw_polycd*1e9}
vpolycd_second polycd_second 0 {sw_polycd*1e9}
vactivecd activecd 0 {sw_activecd*1e9}
vnsd nsd 0 {sw_func_nsd_pw_cj}
vpsd psd 0 {sw_func_psd_nw_cj}
vtox tox 0 {sw_func_tox_lv_ratio}
vvth_n vth_n 0 {sw_vth0_sky130_fd_pr__nfet_01v8_mc*1e3}
vvth_p vth_p 0 {sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc*1e3}
vnldd nldd 0 {sw_nldd}
vsweep sweep 0 0

.dc vsweep 0 1 1
.meas dc polycd_first_nm find v(polycd_first) at=1
.meas dc polycd_second_nm find v(polycd_second) at=1
.meas dc activecd_nm find v(activecd) at=1
.meas dc nsd_pw_cj_ratio find v(nsd) at=1
.meas dc psd_nw_cj_ratio find v(psd) at=1
.meas dc tox_lv_ratio find v(tox) at=1
.meas dc vth0_nfet_mc_mv find v(vth_n) at=1
.meas dc vth0_pfet_hvt_mc_mv find v(vth_p) at=1
.meas dc nldd_ratio find v(nldd) at=1
.end
