current_design rentrack_logic

# CLOCK
# The port is the escaped identifier \ref in the RTL, which reads as ref here.
set period 25.0
create_clock -name ref -period $period [get_ports ref]
set_clock_uncertainty -setup 0.25 [get_clocks ref]
set_clock_uncertainty -hold 0.05 [get_clocks ref]
set_clock_transition 0.15 [get_clocks ref]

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

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref]

set early_port [get_ports early]
set inputs [list]
foreach port [get_ports *] {
  set name [get_full_name $port]
  if {[get_property $port direction] eq "input" && $name ne "ref" && $name ne "early"} {
    lappend inputs $port
  }
}

# early is retimed on the reference's falling edge by the bang-bang detector.
set_input_delay {*}$outside -clock_fall -max 2.0 $early_port
set_input_delay {*}$outside -clock_fall -min 0.3 $early_port

set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs

set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
