kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[spec]]
name = "vref_typ"
about = "Vref at mid code, typical"
figure = "dc.vref_v"
min = 1.185
max = 1.215
unit = "V"
corners = ["tt"]
reason = "centring is judged at the typical corner"

[[spec]]
name = "filter_drop"
about = "Drop across the series RC filter"
figure = "dc.drop_v"
max = 0.1
unit = "V"

[[spec]]
name = "wake_time"
about = "Vref settled after power-down is released"
figure = "wake.settle_us"
max = 40
unit = "us"
at = {vdd = [2.7, 5.5]}
