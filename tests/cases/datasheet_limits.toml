# Datasheet test case: corners and rows of a small specification

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -20

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "window"
figure = "window.window_ns"
min = 1.5
max = 3.5
unit = "ns"
about = "largest skew that still gives STROBE"

[[spec]]
name = "latency"
figure = "window.latency_ns"
max = 2.5
unit = "ns"
about = "second current edge to STROBE"

[[spec]]
name = "threshold_one"
figure = "threshold.error_one"
min = -0.2
max = 0.2
unit = "unit"
corners = ["slow"]
at = {temp = [-20, 85]}
samples = 2
about = "ONE threshold error after trim"

[[spec]]
name = "threshold_one_untrimmed"
figure = "threshold.untrimmed_one"
stretch = true
unit = "unit"
corners = ["slow"]
at = {temp = [-20, 85]}
samples = 2
about = "ONE threshold error before trim"

[[spec]]
name = "threshold_strobe"
figure = "threshold.error_strobe"
min = -0.2
max = 0.2
unit = "unit"
corners = ["slow"]
at = {temp = [-20, 85]}
samples = 2
about = "STROBE threshold error after trim"

[[spec]]
name = "threshold_strobe_untrimmed"
figure = "threshold.untrimmed_strobe"
stretch = true
unit = "unit"
corners = ["slow"]
at = {temp = [-20, 85]}
samples = 2
about = "STROBE threshold error before trim"

[[spec]]
name = "phase_margin_main"
figure = "stability.pm_main_deg"
min = 55
unit = "deg"
about = "main TIA"

[[spec]]
name = "model_transimpedance"
figure = "model.transimpedance_error_pct"
min = -5
max = 5
unit = "%"
about = "model against the transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "self-checking bench of the calibration logic"
