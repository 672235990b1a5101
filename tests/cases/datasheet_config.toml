# Datasheet test case: benches of a small configuration

include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
schematic = "build/layout/core.spice"
extracted = "build/layout/core_extracted.spice"

[[bench]]
name = "window"
deck = "benches/window.sp"

[[bench]]
name = "threshold"
deck = "benches/threshold.sp"

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[bench]]
name = "model"
command = "make -s model-bench"

[[bench]]
name = "logic"
command = "make -s logic-bench"
no_corners = "digital"

[[spec]]
name = "pulse_width"
figure = "window.pulse_ns"
min = 2.375
max = 2.625
unit = "ns"
about = "every pixel pulse"
