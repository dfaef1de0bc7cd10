# Configuration for tests/test_readme_table.py: the same rows with a layout key, so that its
# configured netlists are extractions.
include = "tests/cases/readme_limits.toml"

[library]
cells = ["lna_core"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.sp"

[[corner]]
name = "x_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "vce_iref_off"
figure = "iref_off.vce_off_max_v"
max = 1.5
at = {vdd = 1.98, temp = [85, -40]}
unit = "V"
