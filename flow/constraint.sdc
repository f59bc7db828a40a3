current_design cupit_cal

# CLOCK
# CLK is the buffered trigger at its tightest duty, high 3 ns of 20 ns as the port table allows. Both edges
# launch and capture, so the rising-to-falling paths get 3 ns.
create_clock -name CLK -period 20.0 -waveform {0.0 3.0} [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_input_transition 0.3 [all_inputs]

# CMP settles within 5 ns of the strobe, which rises at a falling edge
set_input_delay 6.0 -clock CLK -clock_fall [get_ports CMP]

# RST_N is asynchronous and enters through the two-flop synchroniser
set_false_path -from [get_ports RST_N]

# OUTPUTS
# The outputs reach the analog blocks through kit buffers. The code changes at a falling edge,
# and whatever the logic takes of the low phase is lost to the DAC's settling.
set_load 0.02 [all_outputs]
set_output_delay 2.0 -clock CLK [all_outputs]
