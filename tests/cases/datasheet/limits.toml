kind = "models"
kit = "sky130"

[[spec]]
name = "level"
about = "Output level at mid code"
figure = "dc.vref_v"
min = 1.185
max = 1.215
unit = "V"

[[spec]]
name = "level_mismatch"
about = "Output level, every mismatch sample"
figure = "dc.vref_v"
min = 1.125
max = 1.275
unit = "V"
corners = ["tt", "ss_cold"]
samples = 3

[[spec]]
name = "offset"
about = "Amplifier offset, sigma"
figure = "dc.vos_mv"
max = 1.5
unit = "mV"
corners = ["tt", "ss_cold"]
samples = 30
statistic = "sigma"

[[spec]]
name = "rejection"
about = "Rejection at 100 Hz, supply 2.7 to 5.5 V"
figure = "psrr.psrr_100hz_db"
min = 60
unit = "dB"
at = {vdd = [2.7, 5.5]}

[[spec]]
name = "agreement"
about = "Model against transistors"
figure = "model.vref_err_mv"
max = 0.5
unit = "mV"
corners = ["tt"]

[[spec]]
name = "bench_failures"
about = "Controller bench failures"
figure = "logic.failures"
max = 0
unit = "count"
corners = ["tt"]

[[spec]]
name = "slack"
about = "Controller setup slack | slow corner"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "loop_gain"
about = "Loop gain at 10 Hz (shown)"
figure = "loop.core_gain_db"
unit = "dB"
stretch = true

[[spec]]
name = "yield"
about = "Trim yield over mismatch, from the model (reported)"
figure = "model.trim_yield_pct"
min = 99.73
unit = "%"
corners = ["tt"]
stretch = true
