# hap_demo's constraints, for both recipes.  The design has no clock pin: a
# virtual clock times its ports, so the handshake paths through the hap cells
# are reported port to port (the data register's clock is the pulse gc).
create_clock -name vclk -period 10.0
set_clock_uncertainty 0.05 [get_clocks vclk]
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
