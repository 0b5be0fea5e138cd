# Run as: sta -no_splash -exit tests/cases/liberty/sample_check.tcl
set folder [file dirname [file normalize [info script]]]

# READ
read_liberty [file join $folder sample.lib]
report_lib_cell upkeep_sigma_sample/sample_clkinv
report_lib_cell upkeep_sigma_sample/sample_xnor2
read_verilog [file join $folder sample_paths.v]
link_design sample_paths

# CONSTRAINTS
# The inverter sees an input slew of 0.1 ns and a load of 0.03 pF, off the grid in both axes.
create_clock -name clock -period 2.0
set_input_delay 0 -clock clock [all_inputs]
set_output_delay 0 -clock clock [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.03 [all_outputs]

# LVF
set sta_pocv_mode normal
set sta_pocv_quantile 3.0
report_checks -path_delay min -rise_from [get_ports in1] -digits 6
report_checks -path_delay max -rise_from [get_ports in1] -digits 6

# SDF
close [file tempfile sdf_path .sdf]
write_sdf -digits 6 $sdf_path
read_sdf $sdf_path
report_annotated_delay
file delete $sdf_path
