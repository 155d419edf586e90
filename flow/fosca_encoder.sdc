# fosca_encoder timing constraints: 250 MHz conversion clock (architecture, "Clock schedule").
current_design fosca_encoder

set period 4.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# therm (t1..t31 from the latches' SR latches) is settled at least 1.0 ns before clk rises (architecture, "Clock
# schedule"): it arrives at most period - 1.0 ns after the edge. It changes no earlier than lclk rises, D1 = 1.13 /
# 1.40 / 1.80 ns after clk at ff / tt / ss (clkgen bench), and the latch's decision after that: 1.0 ns is taken as
# its earliest change (hold).
# scan_en and rst_n (asynchronous in assertion) come from the chip's test and reset logic, which changes them, as
# the benches do (2 ns after an edge), in the same window: their release is timed (recovery and removal) to it.
set from_core [get_ports {therm[*] scan_en rst_n}]
set_input_delay -clock clk -max [expr {$period - 1.0}] $from_core
set_input_delay -clock clk -min 1.0 $from_core
# The latches' output buffers stand in as a small standard-cell driver.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $from_core

# code is registered and scan_out is a register's bit gated by the mode register; the receiving logic (or the
# tester) takes them on the next edge with 1 ns of set-up of its own, and 10 fF of wire and pin load.
set outputs [get_ports {code[*] scan_out}]
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs
