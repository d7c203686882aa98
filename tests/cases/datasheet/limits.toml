# small limits file for the datasheet test
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "jitter"
figure = "model.jitter_fs"
max = 1500
unit = "fs"
about = "integrated rms jitter"

[[spec]]
name = "phase_margin"
figure = "model_loop.phase_margin_deg"
min = 55
unit = "deg"
at = {temp = [-40, 125]}
about = "phase margin"

[[spec]]
name = "supply_dj"
figure = "model.supply_dj_ps"
max = 8
unit = "ps"
about = "supply ripple jitter"

[[spec]]
name = "logic_route"
figure = "logic_flow.route_violations"
max = 0
corners = ["tt"]
about = "router violations"
