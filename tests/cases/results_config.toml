# ============================================================================
# results_config.toml      Own rows of the results-table cases
# ============================================================================

include = "results_limits.toml"

[[spec]]
name   = "counter_errors"
figure = "counter_check.count_errors"
max    = 0

[[spec]]
name   = "dco_carry_kick"
figure = "dco_step.carry_kick_cycles"
max    = 0.1

[[spec]]
name   = "bias_settle"
figure = "bias_startup.settle_us"
max    = 1
unit   = "us"
