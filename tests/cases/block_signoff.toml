include = "tests/cases/lock_signoff.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "transimpedance"
figure = "ac.zt_dbohm"
min = 70.5
max = 73.5
unit = "dBohm"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 200
unit = "MHz"

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1.0
unit = "dB"

[[spec]]
name = "noise"
figure = "ac.inoise_pa"
max = 4.0
unit = "pA/rtHz"
