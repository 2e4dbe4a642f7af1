current_design agave_ctrl

# CLOCK
# 10 MHz tck: two cycles of break-before-make are 200 ns, far beyond the level shifters'
# 4.7 ns at slow_cold (shifter testbench), and any tester's digital channels run at this rate.
set clk_period 100.0
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.1 [get_clocks tck]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TESTER INPUTS
# The tester moves tdi, tcs_n and rst_n on falling tck and holds them at least 5 ns past it.
# rst_n comes from the chip's power-on reset, which releases it before the tester starts tck,
# so it is timed as one of the tester's inputs.
set tester_inputs [get_ports {tdi tcs_n rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $tester_inputs [get_ports tck]]
set_input_delay -clock tck -clock_fall -max 20.0 $tester_inputs
set_input_delay -clock tck -clock_fall -min 5.0 $tester_inputs

# OUTPUTS
# The tester samples tdo at rising tck. The route lines and amp_off drive the level shifters
# (about 10 fF with their wiring) and must settle within the cycle.
set_load 0.020 [get_ports tdo]
set_load 0.010 [get_ports {route[*] amp_off}]
set_output_delay -clock tck -max 20.0 [get_ports tdo]
set_output_delay -clock tck -min 0.0 [get_ports tdo]
set_output_delay -clock tck -max 0.0 [get_ports {route[*] amp_off}]
set_output_delay -clock tck -min 0.0 [get_ports {route[*] amp_off}]
