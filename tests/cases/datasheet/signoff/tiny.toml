include = "signoff/tiny.limits.toml"

[[bench]]
name = "lane"
command = ".venv/bin/python benches/lane.py"

[[bench]]
name = "budget"
command = ".venv/bin/python benches/budget.py"

[[bench]]
name = "channel"
command = ".venv/bin/python benches/channel.py"

[[spec]]
name = "error_alignment"
figure = "lane.misplaced_error_bits"
max = 0
unit = "bits"
about = "Error-slicer ones paired with a data zero"

[[bench]]
name = "termination"
deck = "benches/termination.sp"

[vars.source]
lane = "schematic"
lane16 = "schematic"
budget = "model"
channel = "schematic"
flow = "layout of the logic"
"lane.model_error_pct" = "model against schematic"
