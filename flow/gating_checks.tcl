# Clock-gate exceptions for the repair stages

# write_sdc drops this command, so the stages that repair hold read it again.
# Without it they chain delay cells on PD to meet the AND gate's inferred check.
set_disable_inferred_clock_gating [get_cells clock_input]
