# sweep_limits.toml  made-up limits for the sweep tests
# Rows peak and peak_mismatch bound one figure alike, so they merge into one limit.
# mu's row says "exceed", so 1.0 itself misses. gain_tt holds at tt only, so no cell at ss or ff is judged.
# The power row is on a bench the sweeps do not read, so it is left out.
kind = "models"
kit = "nokit"

[[spec]]
name = "peak"
figure = "sparams.peak_s21_db"
min = 9
unit = "dB"

[[spec]]
name = "peak_mismatch"
figure = "sparams.peak_s21_db"
min = 9
samples = 4
unit = "dB"

[[spec]]
name = "flat"
figure = "sparams.flat_db"
max = 3
unit = "dB"

[[spec]]
name = "s11"
figure = "sparams.s11_max_db"
max = -8
unit = "dB"

[[spec]]
name = "mu"
figure = "sparams.mu_min"
min = 1
about = "lowest mu; it must exceed 1"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -24
unit = "dBm"

[[spec]]
name = "vce"
figure = "p1db.vce_max_v"
max = 1.5
unit = "V"

[[spec]]
name = "gain_tt"
figure = "p1db.gain_6g_db"
min = 14
unit = "dB"
corners = ["tt"]

[[spec]]
name = "power"
figure = "power.p_mw"
max = 26
unit = "mW"
