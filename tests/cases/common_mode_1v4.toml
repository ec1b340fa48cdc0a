# ==============================================================================
# common_mode_1v4.toml : design inputs at a lower common mode
# ==============================================================================

gm_top_us      = 50
tuning_span    = 10
linear_range_v = 0.6
load_pf        = 0.5
supply_v       = 3.3
common_mode_v  = 1.4
