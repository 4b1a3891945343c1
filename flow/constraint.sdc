current_design wasrel_wakeup

# CLOCK
# The fastest clk_raw is code 31 at ff_hot, 62.9 MHz (15.9 ns) in the model over the whole supply and
# temperature grid (runs/model.txt), and 12 ns leaves margin. en is clocked on the falling edge, so the
# path from the count into en gets half of this.
set clk_period 12.0
create_clock -name clk_raw -period $clk_period [get_ports clk_raw]
set_clock_uncertainty 0.1 [get_clocks clk_raw]
set_clock_transition 0.2 [get_clocks clk_raw]
set_input_transition 0.2 [get_ports clk_raw]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# pd and por reach only the asynchronous resets. Release is not synchronised by design, so no
# recovery or removal check applies to them.
set_input_transition 0.2 [get_ports {pd por}]
set_false_path -from [get_ports {pd por}]

# OUTPUTS
# en feeds the output AND gate next to the counter, and must settle while clk_raw is low, before
# the next rising edge.
set_output_delay 0.0 -clock clk_raw [get_ports {en ready}]
set_load 0.01 [get_ports {en ready}]
