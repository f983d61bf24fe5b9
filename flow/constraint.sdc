# ------------------------------------------------------------------------------
# constraint.sdc  Sequencer timing constraints, 100 MHz
# ------------------------------------------------------------------------------

current_design redac_seq

set clk_period    10.0
set input_max     2.0
set input_min     0.5
set output_max    2.0
set output_min    0.0
set output_load   0.005
set input_driver  sky130_fd_sc_hd__buf_2

# ---- Clock ---------------------------------------------------------------------
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ---- Derates -------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Inputs --------------------------------------------------------------------
# RST_N is asserted asynchronously and released on the clock, so its input
# delay sets the recovery and removal checks. CMPQ comes from the comparator
# and enters a two-flop synchroniser, so its delay only bounds the first stage.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell $input_driver -pin X $inputs
set_input_delay -clock CLK -max $input_max $inputs
set_input_delay -clock CLK -min $input_min $inputs

# ---- Outputs -------------------------------------------------------------------
# The analog controls drive switch gates and level inputs inside the macro.
set_load $output_load [all_outputs]
set_output_delay -clock CLK -max $output_max [all_outputs]
set_output_delay -clock CLK -min $output_min [all_outputs]

# DRVH and DRVL move on both edges, so each edge gets the same output delay.
set drivers [get_ports {DRVH DRVL}]
set_output_delay -clock CLK -clock_fall -max $output_max -add_delay $drivers
set_output_delay -clock CLK -clock_fall -min $output_min -add_delay $drivers
