current_design agamo_encoder

create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# each therm line leaves its SR latch through a minimum nand stage
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports pd]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports therm*]
set_load 0.01 [get_ports code*]

# therm settles 0.80 to 1.63 ns after the rising edge in the slice bench; the window is
# widened on both sides for the wiring and for slow decisions
set_input_delay -clock clk -max 3.0 [get_ports therm*]
set_input_delay -clock clk -min 0.5 [get_ports therm*]

# code is read by the beamforming logic on the next rising edge: 5 ns for its wiring and
# setup, and its clock may arrive up to 0.5 ns after this macro's
set_output_delay -clock clk -max 5.0 [get_ports code*]
set_output_delay -clock clk -min -0.5 [get_ports code*]

# pd is asynchronous to clk, and a release near an edge only delays the first code because
# both registers restart from zero. the bound keeps the clear's spread over the registers
# well under a clock phase in place of a recovery check, and removal is not checked
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports pd]
