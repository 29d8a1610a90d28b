# hq_ctrl timing constraints

current_design hq_ctrl

# CLK at 10 MHz, 48% duty
set period 100.0
create_clock -name CLK -period $period -waveform [list 0 [expr {0.48 * $period}]] [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks CLK]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous controls
# EN and RSTN have no relation to CLK. Their assertion clears the registers without a clock, and only
# the synchroniser's first stage sees their release, so they are cut from timing.
set_input_delay 0 -clock CLK [get_ports {EN RSTN}]
set_false_path -from [get_ports {EN RSTN}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {EN RSTN}]

# Outputs into the analog core
set_output_delay [expr {0.2 * $period}] -clock CLK [get_ports {PD RST READY}]
set_load 0.05 [get_ports {PD RST READY}]
