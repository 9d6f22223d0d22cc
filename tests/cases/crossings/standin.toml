# Stand-in crossings for tests/test_crossings.py: a divider that prints its ratio, one that crashes
# and one that prints nothing, at two crossings.
kind = "models"
kit = "sky130"

[models]
no_liberty = "stand-in benches with no cells"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 125

[[bench]]
name = "divider"
deck = "tests/cases/crossings/divider.sp"

[[bench]]
name = "crash"
deck = "tests/cases/crossings/crash.sp"

[[bench]]
name = "silent"
deck = "tests/cases/crossings/silent.sp"

[[spec]]
name = "divider_ratio"
figure = "divider.ratio"
min = 0.45
max = 0.55
unit = "V/V"
about = "divider's ratio"

[[spec]]
name = "divider_ratio_low"
figure = "divider.ratio"
max = 0.1
unit = "V/V"
about = "divider's ratio against a bar that it misses"

[[spec]]
name = "crash_ratio"
figure = "crash.ratio"
min = 0.45
unit = "V/V"
about = "ratio of a divider that names a missing subcircuit"

[[spec]]
name = "silent_ratio"
figure = "silent.ratio"
min = 0.45
unit = "V/V"
about = "ratio of a divider that prints nothing"
