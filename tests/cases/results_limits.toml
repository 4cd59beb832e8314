# A limits file of the locked file's form: three corners and six rows.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
params = {rscale = 1.0, cscale = 1.0}

[[corner]]
name = "ss"
process = "ss"

[[corner]]
name = "ff"
process = "ff"

[[spec]]
name = "dco_high"
figure = "dco.f_max_ghz"
min = 4.0
unit = "GHz"
about = "highest frequency reached"

[[spec]]
name = "dco_band_overlap"
figure = "dco.band_overlap_min_pct"
min = 5.0
unit = "%"

[[spec]]
name = "tdc_fine_step"
figure = "tdc.fine_step_ps"
min = 3.0
max = 9.0
unit = "ps"

[[spec]]
name = "duty_low_nominal"
figure = "dcc.duty_min_pct"
min = 48.0
unit = "%"

[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1
corners = ["tt"]
reason = "the specification holds one lock run at the typical corner"

[[spec]]
name = "loop_bandwidth"
figure = "model.bw_mhz"
min = 4.2
max = 7.8
unit = "MHz"

[[spec]]
name = "loop_bandwidth_stretch"
figure = "model.bw_mhz"
min = 5.1
max = 6.9
unit = "MHz"
stretch = true
