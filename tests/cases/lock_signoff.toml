[[bench]]
name = "pretune_lock"
deck = "benches/pretune_lock.sp"

[[spec]]
name = "pretune_lock_error"
figure = "pretune_lock.lock_err_pct"
min = -2.0
max = 2.0
unit = "%"

[[spec]]
name = "pretune_lock_error_mc"
figure = "pretune_lock.lock_err_pct"
min = -2.0
max = 2.0
samples = 40
unit = "%"
