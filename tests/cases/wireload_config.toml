# The project's part of the made-up design: its benches, an own stretch row and two goals.
include = "tests/cases/wireload_limits.toml"

[[bench]]
name = "alpha"
cell = ["c1", "c2"]
command = "tclsh bench/alpha.tcl"
minutes = 90

[[bench]]
name = "beta"
command = "tclsh bench/beta.tcl"
minutes = 30

[[bench]]
name = "logic"
command = "tclsh bench/logic.tcl"
no_corners = "the logic runs in Icarus"

# a bench that no row reads is not run
[[bench]]
name = "spare"
command = "tclsh bench/spare.tcl"

[[spec]]
name = "g_row"
figure = "alpha.count_errors"
max = 0
stretch = true
about = "count errors"

[[goal]]
figure = "spec.g_row"
max = 0

[[goal]]
figure = "spec.b_two"
max = 8.9
