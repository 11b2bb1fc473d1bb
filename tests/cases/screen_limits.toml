# Test data for the screen post's tests, not the product's screening limits (runs/screen_limits.toml).
pin_path_max_ohm = 350.0

[[band]]
load_min_pf = 1.0
load_max_pf = 2.0
guard_deg = 3.4
limit_deg = 48.4
limit_overshoot_pct = 19.740
good_under_floor = 0

[[band]]
load_min_pf = 2.0
load_max_pf = 5.0
guard_deg = 2.5
limit_deg = 47.5
limit_overshoot_pct = 20.671
good_under_floor = 0

[[band]]
load_min_pf = 5.0
load_max_pf = 10.0
guard_deg = 1.0
limit_deg = 46.0
limit_overshoot_pct = 22.249
good_under_floor = 3

[[band]]
load_min_pf = 10.0
load_max_pf = 20.0
guard_deg = -0.5
limit_deg = 44.5
limit_overshoot_pct = 23.863
good_under_floor = 17
