# Locked limits of a made-up design for the wire-load report's tests: three corners, a max row,
# a min row with a stretch twin, a two-sided row at one corner, a logic row and a flow row.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cw = 0.15e-15, avt1 = 0.015}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.2, cscale = 1.1, cw = 0.15e-15, avt1 = 0.015}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {rscale = 0.8, cscale = 0.9, cw = 0.15e-15, avt1 = 0.015}

[[spec]]
name = "a_max"
figure = "alpha.delay_ps"
max = 10
unit = "ps"
about = "a delay"

[[spec]]
name = "a_min"
figure = "alpha.f_ghz"
min = 4.0
unit = "GHz"
about = "a frequency"

[[spec]]
name = "a_min_stretch"
figure = "alpha.f_ghz"
min = 4.5
unit = "GHz"
stretch = true
about = "a frequency with room"

[[spec]]
name = "b_two"
figure = "beta.step_ps"
min = 3.0
max = 9.0
unit = "ps"
corners = ["tt"]
reason = "the typical corner alone"
about = "a step"

[[spec]]
name = "l_fail"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
reason = "no corner bears on the logic"
about = "failed checks"

[[spec]]
name = "f_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "setup slack"
