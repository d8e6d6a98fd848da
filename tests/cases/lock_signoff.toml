[[bench]]
name = "lock"
deck = "benches/lock.sp"

[[spec]]
name = "lock_error_a"
figure = "lock.err_a_pct"
min = -2.0
max = 2.0
unit = "%"

[[spec]]
name = "lock_error_b"
figure = "lock.err_b_pct"
min = -2.0
max = 2.0
unit = "%"

[[spec]]
name = "lock_error_a_mc"
figure = "lock.err_a_pct"
min = -2.0
max = 2.0
samples = 40
unit = "%"

[[spec]]
name = "lock_error_b_mc"
figure = "lock.err_b_pct"
min = -2.0
max = 2.0
samples = 40
unit = "%"
