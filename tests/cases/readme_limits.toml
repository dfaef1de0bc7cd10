# Limits for tests/test_readme_table.py: the five corners and a few rows of each kind.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = -40

[[corner]]
name = "ff_slowrc"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "peak_s21"
figure = "sparams.peak_s21_db"
min = 9
unit = "dB"

[[spec]]
name = "peak_s21_mismatch"
figure = "sparams.peak_s21_db"
min = 9
samples = 3
unit = "dB"

[[spec]]
name = "flatness"
figure = "sparams.flat_db"
max = 3
unit = "dB"

[[spec]]
name = "mu"
figure = "sparams.mu_min"
min = 1
about = "lowest mu; it must exceed 1"

[[spec]]
name = "power"
figure = "power.p_mw"
max = 26
unit = "mW"
corners = ["tt"]

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -12
unit = "dBm"
stretch = true
