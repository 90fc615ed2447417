current_design rentrack_logic

# CLOCK
# The port is the escaped identifier \ref in the RTL, which reads as ref here.
set period 25.0
create_clock -name ref -period $period [get_ports ref]
set_clock_uncertainty -setup 0.25 [get_clocks ref]
set_clock_uncertainty -hold 0.05 [get_clocks ref]
set_clock_transition 0.15 [get_clocks ref]

# The divider's output clocks the lock detector's Gray counter. 7.5 ns is the fastest the
# divider runs during pull-in.
create_clock -name div -period 7.5 [get_ports div]
set_clock_uncertainty -setup 0.25 [get_clocks div]
set_clock_uncertainty -hold 0.05 [get_clocks div]
set_clock_transition 0.15 [get_clocks div]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
# Every port is driven by, or drives, a kit buffer beside the analog blocks.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# CROSSINGS
# The Gray count crosses to the reference's falling-edge sample within one divider period, so
# that the sample sees at most one bit moving. Clock groups would remove this bound in
# OpenSTA, so the crossing has the bound and no hold check instead.
set_max_delay 7.5 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref]

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref]

set early_port [get_ports early]
set inputs [list]
foreach port [get_ports *] {
  set name [get_full_name $port]
  if {[get_property $port direction] eq "input" && $name ni {ref div early}} {
    lappend inputs $port
  }
}

# early is retimed on the reference's falling edge by the bang-bang detector.
set_input_delay {*}$outside -clock_fall -max 2.0 $early_port
set_input_delay {*}$outside -clock_fall -min 0.3 $early_port

set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs

# The reset releases the divider's counter while the divider is held in reset and div is still.
set_false_path -from [get_ports rst_n] -to [get_clocks div]

set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
