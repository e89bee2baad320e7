current_design xo_trim

# CONFIGURATION BUS CLOCK
# The trim register sits on the chip's configuration bus, clocked at 50 MHz at most.
# The clock has no port here, so it is virtual.
create_clock -name trim_clock -period 20.0

# TRIM INPUTS
# The register's clock-to-Q and the bus wiring to the macro, slow corner for the maximum and
# fast corner for the minimum.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {trim0 trim1 trim2}]
set_input_delay -clock trim_clock -max 1.0 [get_ports {trim0 trim1 trim2}]
set_input_delay -clock trim_clock -min 0.12 [get_ports {trim0 trim1 trim2}]

# TAP SELECTS
# Nothing latches the selects, and the regulator takes microseconds to follow a code.
# They must settle within half a bus period, well ahead of the next write.
set_output_delay -clock trim_clock -max 10.0 [get_ports {sel*}]

# A minimum of zero only asks that a select never changes before the edge that launched its
# code, so the hold figure is the shortest path from the register to the regulator.
set_output_delay -clock trim_clock -min 0.0 [get_ports {sel*}]

# Each select drives one tap inverter and one transmission-gate NMOS, 3.5 um of gate at about
# 1.5 fF/um, and the wire to the regulator.
set_load 0.006 [get_ports {sel*}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
