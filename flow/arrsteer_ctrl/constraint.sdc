# ----------------------------------------------------------------------
# constraint.sdc   timing constraints of arrsteer_ctrl
# ----------------------------------------------------------------------

current_design arrsteer_ctrl

#==== clocks ============================================================

create_clock -name SCK  -period 20  [get_ports SCK]
create_clock -name LOAD -period 100 [get_ports LOAD]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

#==== crossings between SCK and LOAD ====================================
# The clocks are asynchronous, yet no clock groups are declared: OpenSTA
# drops every path between asynchronous groups, set_max_delay included.
# Each direction is bounded by one SCK period instead, and its hold
# check removed, since the datasheet keeps LOAD two SCK periods clear of
# a write to what it loads.

set_max_delay 20 -ignore_clock_latency -from [get_clocks SCK]  -to [get_clocks LOAD]
set_max_delay 20 -ignore_clock_latency -from [get_clocks LOAD] -to [get_clocks SCK]
set_false_path -hold -from [get_clocks SCK]  -to [get_clocks LOAD]
set_false_path -hold -from [get_clocks LOAD] -to [get_clocks SCK]

#==== drivers and loads =================================================

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

#==== serial port =======================================================
# The host changes SDI and CSB up to 8 ns after its rising SCK edge and
# samples SDO at the next one with 5 ns of setup. CSB only clears the bit
# count, so its input delay times the clear's recovery and removal.

set_input_delay  -clock SCK -max 8.0 [get_ports {SDI CSB}]
set_input_delay  -clock SCK -min 0.0 [get_ports {SDI CSB}]
set_output_delay -clock SCK -max 5.0 [get_ports SDO]
set_output_delay -clock SCK -min 0.0 [get_ports SDO]

#==== output update =====================================================
# STATE is set at least half a LOAD period ahead of LOAD, and the chain
# takes the outputs as settled 10 ns after it.

set_input_delay  -clock LOAD -max 50.0 [get_ports {STATE[*]}]
set_input_delay  -clock LOAD -min 0.0  [get_ports {STATE[*]}]
set_output_delay -clock LOAD -max 90.0 [get_ports {D[*] F180 CEN[*]}]
set_output_delay -clock LOAD -min 0.0  [get_ports {D[*] F180 CEN[*]}]

#==== reset =============================================================
# RSTB clears registers of both clocks and is released with both clocks
# idle. It is given the serial port's input delay against each clock, so
# that recovery and removal are checked in each domain. Its path into
# the other domain falls under the crossing bound above.

set_input_delay -clock SCK  -max 8.0             [get_ports RSTB]
set_input_delay -clock SCK  -min 0.0             [get_ports RSTB]
set_input_delay -clock LOAD -max 8.0 -add_delay  [get_ports RSTB]
set_input_delay -clock LOAD -min 0.0 -add_delay  [get_ports RSTB]
