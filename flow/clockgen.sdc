# ---------------------------------------------------------------------------
# clockgen.sdc   Clock generator constraints for the OpenROAD flow
# ---------------------------------------------------------------------------

current_design clockgen

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

set period 62500.0

create_clock -name clk -period $period [get_ports clk]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# bench source: 1 ns edges through 1 kOhm
set_input_transition 1.0 [all_inputs]

# switch gates of the chopper and demodulator
set_load 0.05 [all_outputs]

set async_inputs [get_ports {rst_n trim[*]}]

set_input_delay  -clock clk -max [expr {0.2 * $period}] $async_inputs
set_input_delay  -clock clk -min 0.0                    $async_inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]

# trim is asynchronous and passes two synchroniser flops, and the first edge
# after rst_n rises changes only the run flop and the first synchroniser
# stage, so neither input needs a hold or removal check
set_false_path -hold -from $async_inputs

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
