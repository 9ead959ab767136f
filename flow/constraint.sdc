current_design sar_logic

# CLOCK
# Registers on both edges, so falling-edge paths get half of the 60 MHz period.
create_clock -name clk -period 16.667 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk] ;# bench clock jitter
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [get_ports sample] ;# both sampling switches and the arrays' sample inputs
set_load 0.01 [get_ports {en dacp[*] dacn[*] data[*] valid}]

# INPUTS
# The SR latch holds q from one decision to the next. It settles at most 3 ns after the
# rising edge and moves no sooner than 0.5 ns after it, the fastest decision.
set_input_delay -clock clk -max 3.0 [get_ports q]
set_input_delay -clock clk -min 0.5 [get_ports q]

# rst_n must come from a register on the rising clk edge of the chip's own logic, so recovery
# and removal are timed like any other input rather than cut.
set_input_delay -clock clk -max 3.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# ANALOG OUTPUTS
# A dac bit takes up to 4.5 ns to settle the array (cdac_step testbench at the crossings), so
# every output to the analog blocks must be stable 5 ns before the comparison edge. That
# leaves 3.3 ns after the falling edge that launches them.
set_output_delay -clock clk -max 5.0 [get_ports {sample en dacp[*] dacn[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {sample en dacp[*] dacn[*]}]

# The analog benches switch these with 100 ps edges, and a slow sample edge would move the
# sampling instant with the input, so their edges are held to 0.3 ns.
set_max_transition 0.3 [get_ports {sample en dacp[*] dacn[*]}]

# DIGITAL OUTPUTS
# data and valid go to registers on clk, which need 2 ns for routing and setup.
set_output_delay -clock clk -max 2.0 [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {data[*] valid}]
