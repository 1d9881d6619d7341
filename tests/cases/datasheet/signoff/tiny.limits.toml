kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 95

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 60
unit = "mV"
about = "Inner eye height at the data slicer input"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 1.5
corners = ["tt"]
unit = "pJ/bit"
about = "Energy per bit with clock buffers"

[[spec]]
name = "model_agreement"
figure = "lane.model_error_pct"
max = 20
unit = "%"
about = "Model eye height against the transistor lane's"

[[spec]]
name = "prbs7_16g"
figure = "lane16.errors"
max = 0
corners = ["tt"]
stretch = true
unit = "errors"
about = "PRBS7 errors at 16 Gb/s (stretch)"

[[spec]]
name = "vertical_margin"
figure = "budget.vertical_margin_mv"
min = 15
unit = "mV"
about = "Eye height at 1e-12 less 10 mV offset"

[[spec]]
name = "channel_loss"
figure = "channel.loss_db"
min = 14.0
max = 14.5
corners = ["tt"]
unit = "dB"
about = "Channel insertion loss at 6.25 GHz"

[[spec]]
name = "route_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
unit = "violations"
about = "Routing violations in the flow"
