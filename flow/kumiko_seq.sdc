# Sequencer constraints

create_clock -name CLK -period 10 [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Drive the ports as a processor's own cells would
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The processor beside the macro launches PD and RST_N from its flops on the
# rising edge of CLK and samples READY at the next one. Its clock-to-output
# delay and routing take 0.2 to 2 ns, and its routing and setup time 2 ns,
# counted from CLK at the macro's pin. The other outputs drive the macro's
# periphery and get the same budget.
set inputs [get_ports {PD RST_N}]
set_input_delay -clock CLK -max 2.0 $inputs
set_input_delay -clock CLK -min 0.2 $inputs
set_output_delay -clock CLK -max 2.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# PD may also move at any time in the low phase. Launch it from the falling
# edge as well, for hold alone, so that the latch of the clock gate must have
# closed before such a change reaches it.
set_input_delay -clock CLK -clock_fall -min 0.0 -add_delay [get_ports PD]

# Check the enable of the OR clock gate against both CLK edges. B may change
# only while CLK is high, which the latch in front of it ensures.
set_clock_gating_check -low -setup 0.1 -hold 0.1 [get_cells clock_gate]

# The AND gate in front of the latch takes no gating check. Its enable moves
# inside the high phase by design. It falls once the latch holds 1, so the
# latch closes itself, and it rises when PD falls, so the latch opens again.
# Either move only changes the latch's open window while CLK holds the OR gate
# high, so the OR gate's own check covers the gated clock. Left inferred, the
# check fails by half a period and hold repair puts a chain of delay cells on PD.
set_disable_inferred_clock_gating [get_cells clock_input]

# OpenSTA pairs this gate's hold check with the rising edge one period before
# the latch launches, which leaves a whole period of slack. Move it onto the
# launching edge itself, where the latch opening races CLK rising at A.
set_multicycle_path -hold -1 -from [get_cells hold_latch]
