# Configuration for tests/test_readme_table.py: the limits above and one own row with `at`.
include = "tests/cases/readme_limits.toml"

[[spec]]
name = "vce_iref_off"
figure = "iref_off.vce_off_max_v"
max = 1.5
at = {vdd = 1.98, temp = [85, -40]}
unit = "V"
